# ----------------------------------------------------------------------------
# bench_trim.py   Trim procedure on the transistor channel
# ----------------------------------------------------------------------------
"""Run the production trim on the whole channel, then measure the trimmed part.

The code is chosen as a tester would, at 27 C and 1.8 V on the corner's
process, from DC step readings. The part then keeps that code at the corner's
own temperature and supply, where the 100 Hz gain (1 mVpp) and THD (2 mVpp)
are measured with dsl_en low.

At tt two runs with dsl_en high start at the same time as the tone run, at
the chosen code, each with 2 mVpp at 100 Hz: one with no electrode offset,
and one with 300 mV of electrode offset behind 1 MOhm per side, whose
integrator starts at the level that cancels it. That level comes from a
short probe run of the same deck, which runs before the offset run.

    LUZPAR_SERVO_CORNERS=all runs the servo runs at every corner, and
    LUZPAR_SERVO_OFFSET_MV and LUZPAR_SERVO_SOURCE_KOHM set the offset and
    its source resistance, for the records made outside CI.
    LUZPAR_DSL_LEVEL=1 holds dsl_en high in the readings and the tone run.
"""

import concurrent.futures
import os
import sys

import numpy as np

from luzpar import measure, post, simulate, trim
from luzpar.measure import MeasureError
from luzpar.simulate import SimulationError

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
SLOT = post.SLOT
ZERO = post.ZERO
HOLD = post.HOLD
FIRST = 2e-3
STEP = 0.5e-3
EDGE = 1e-6
SMALL = 0.5e-3             # differential peak of 1 mVpp
SMALL_START = 2.5e-3       # one 100 Hz period at 1 mVpp from here
SWITCH = SMALL_START + 10e-3
LARGE_START = SWITCH + 1e-3

DUT = "xdut in_p in_m out_p out_m clk rst_n dsl_en trim0 trim1 trim2 trim3 ibias vdd 0 luzpar"
SAVE = "v(src_p) v(src_m) v(out_p) v(out_m) v(xdut.settle)"
TONE_SAVE = SAVE + " v(xdut.xcore.ota_p) v(xdut.xcore.ota_m)"

# Servo runs
LARGE = 1e-3               # differential peak of 2 mVpp
SERVO_START = 2.5e-3
SERVO_CORNERS = ("tt",)
# the integrator's input carries femtoamperes, which the default current
# tolerance of 1 pA would leave unresolved
SERVO_OPTIONS = ".option abstol=1e-16"
ELECTRODE_OFFSET = float(os.environ.get("LUZPAR_SERVO_OFFSET_MV", "300")) * 1e-3
ELECTRODE_RESISTANCE = float(os.environ.get("LUZPAR_SERVO_SOURCE_KOHM", "1000")) * 1e3
DSL_LEVEL = "{vdd}" if os.environ.get("LUZPAR_DSL_LEVEL") == "1" else "0"
SOURCE_RESISTANCE = 100e3
STATE = ("v(xdut.xcore.xservo.int_p)", "v(xdut.xcore.xservo.int_m)")
SERVO_SAVE = SAVE + " vdd#branch " + " ".join(STATE)
CIN_OVER_CHP = 200 / 48    # MIM units of Cin and C_hp on one side
# The offset run's integrator starts at Cin / C_hp times the offset, set
# right by a probe run of the same deck that ends PROBE_LENGTH after settle:
# the output's DC over its last chopping periods, over G C_hp / Cin, is the
# state's error, held nearly still by the product's capacitor. The low node
# starts on the integrator's common-mode floor, where the block holds it.
PROBE_LENGTH = 1.5e-3
PROBE_WINDOW = 1e-3
STATE_FLOOR = 0.27
TRIM_GAIN = 10 ** (48 / 20)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def trim_sources(codes):
    """PWL sources for trim[3:0]: codes[0] from the start, then one code a slot from FIRST."""
    lines = []
    for bit in range(4):
        level = [(code >> bit) & 1 for code in codes]
        points = [(0.0, level[0])]
        for index in range(1, len(codes)):
            edge = FIRST + index * SLOT
            if level[index] != level[index - 1]:
                points += [(edge, level[index - 1]), (edge + EDGE, level[index])]
        text = " ".join(f"{time:.9g} {{vdd*{value}}}" for time, value in points)
        lines.append(f"vtrim{bit} trim{bit}_src 0 pwl({text})")
        lines.append(f"rtrim{bit} trim{bit}_src trim{bit} 1k")
    return "\n".join(lines)


def reading_deck(corner, codes):
    """DC step readings at each code in turn, as the codes bench makes them."""
    stop = FIRST + len(codes) * SLOT
    return f"""{simulate.preamble(corner, TRIM_TEMP, TRIM_VDD)}
.include "{simulate.ROOT / 'benches' / 'stimulus.spice'}"
.param reset_release = 20u
.param dsl_level = {DSL_LEVEL}
{trim_sources(codes)}
vcm_p    cm_p  0     {{vdd/2}}
vcm_m    cm_m  0     {{vdd/2}}
vplus_p  mid_p cm_p  pulse(0 {STEP / 2:g}  {FIRST + ZERO:g}        10u 10u {HOLD - 10e-6:g} {SLOT:g})
vminus_p src_p mid_p pulse(0 {-STEP / 2:g} {FIRST + ZERO + HOLD:g} 10u 10u {HOLD - 10e-6:g} {SLOT:g})
vplus_m  mid_m cm_m  pulse(0 {-STEP / 2:g} {FIRST + ZERO:g}        10u 10u {HOLD - 10e-6:g} {SLOT:g})
vminus_m src_m mid_m pulse(0 {STEP / 2:g}  {FIRST + ZERO + HOLD:g} 10u 10u {HOLD - 10e-6:g} {SLOT:g})
rsrc_p   src_p in_p  100k
rsrc_m   src_m in_m  100k
{DUT}
{simulate.channel_transient(stop, "reading.dat", SAVE)}"""


def tone_deck(corner, code):
    """100 Hz at the corner's own temperature and supply, 1 mVpp then 2 mVpp.

    The tone crosses zero at SWITCH, where a second source of equal
    amplitude and phase joins it, so the amplitude doubles with no step.
    """
    return f"""{simulate.preamble(corner)}
.include "{simulate.ROOT / 'benches' / 'stimulus.spice'}"
.include "{simulate.ROOT / 'benches' / 'trim_code.spice'}"
.param reset_release = 20u
.param dsl_level = {DSL_LEVEL}
.param code = {code}
vin_p   src_p  join_p sin({{vdd/2}} {SMALL / 2:g} 100 0 0 -90)
vin_m   src_m  join_m sin({{vdd/2}} {-SMALL / 2:g} 100 0 0 -90)
vmore_p join_p 0      sin(0 {SMALL / 2:g} 100 {SWITCH:g} 0 0)
vmore_m join_m 0      sin(0 {-SMALL / 2:g} 100 {SWITCH:g} 0 0)
rsrc_p  src_p  in_p   100k
rsrc_m  src_m  in_m   100k
{DUT}
{simulate.channel_transient(LARGE_START + 1 / post.SIGNAL, "tones.dat", TONE_SAVE)}"""


def servo_deck(corner, code, offset, resistance, stop, record, scale=1.0, state=None, amplitude=LARGE):
    """dsl_en high at code, with offset behind resistance per side and 100 Hz at amplitude.

    state, a pair of levels for the integrator's two nodes, starts the run
    there, and scale multiplies the integrator's capacitor.
    """
    initial = ""
    if state is not None:
        initial = f".ic {STATE[0]}={state[0]:.9g} {STATE[1]}={state[1]:.9g}"
    offsets = [f"voff_p  src_p  mid_p  {offset / 2:g}", f"voff_m  src_m  mid_m  {-offset / 2:g}"]
    return f"""{simulate.preamble(corner)}
.include "{simulate.ROOT / 'benches' / 'stimulus.spice'}"
.include "{simulate.ROOT / 'benches' / 'trim_code.spice'}"
.param reset_release = 20u
.param dsl_level = {{vdd}}
.param code = {code}
vin_p   mid_p  0      sin({{vdd/2}} {amplitude / 2:g} 100 0 0 -90)
vin_m   mid_m  0      sin({{vdd/2}} {-amplitude / 2:g} 100 0 0 -90)
{offsets[0]}
{offsets[1]}
rsrc_p  src_p  in_p   {resistance:g}
rsrc_m  src_m  in_m   {resistance:g}
{DUT} servo_cint_scale={scale:g}
{initial}
{SERVO_OPTIONS}
{simulate.channel_transient(stop, record, SERVO_SAVE)}"""


def state_at_end(corner, record):
    levels = measure.read_record(corner.folder / record, STATE)
    return levels[STATE[0]][-1], levels[STATE[1]][-1]


def output_dc(corner, record, start, stop):
    levels = measure.read_record(corner.folder / record, ["v(out_p)", "v(out_m)", "v(xdut.settle)"])
    post.released(levels, start, stop)
    return measure.window_average(levels["time"], levels["v(out_p)"] - levels["v(out_m)"], start, stop)


def servo_runs(corner, code):
    """The probe run, then the offset run from the corrected state; meant for a thread."""
    difference = ELECTRODE_OFFSET * CIN_OVER_CHP
    probe_stop = SERVO_START + PROBE_LENGTH
    state = (STATE_FLOOR, STATE_FLOOR + difference)
    simulate.run(corner, "servo_probe", servo_deck(corner, code, ELECTRODE_OFFSET, ELECTRODE_RESISTANCE, probe_stop,
                                                  "servo_probe.dat", state=state, amplitude=0.0))
    error = output_dc(corner, "servo_probe.dat", probe_stop - PROBE_WINDOW, probe_stop) / (TRIM_GAIN / CIN_OVER_CHP)
    # the state's difference is int_m - int_p, the negative of hp_p - hp_m in ch1
    state = (STATE_FLOOR, STATE_FLOOR + difference + error)
    simulate.run(corner, "servo_offset", servo_deck(corner, code, ELECTRODE_OFFSET, ELECTRODE_RESISTANCE,
                                                    SERVO_START + 1 / post.SIGNAL, "servo_offset.dat", state=state))
    return state, error


def drift_uv(corner, record):
    """Move of the integrator's state over the measured period, referred to the input."""
    levels = measure.read_record(corner.folder / record, ["time", *STATE])
    time = levels["time"]
    difference = levels[STATE[0]] - levels[STATE[1]]
    start, stop = np.searchsorted(time, SERVO_START), len(time) - 1
    return abs(difference[stop] - difference[start]) / CIN_OVER_CHP * 1e6


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def reader(corner):
    runs = []

    def read_gains(codes):
        runs.append(codes)
        simulate.run(corner, "reading", reading_deck(corner, codes))
        record = measure.read_record(corner.folder / "reading.dat", ["v(out_p)", "v(out_m)", "v(xdut.settle)"])
        slots = [(FIRST + index * SLOT, code) for index, code in enumerate(codes)]
        return dict(zip(codes, post.step_gains(record, slots, STEP)))

    return read_gains, runs


def main():
    try:
        corner = simulate.corner_from_environment()
        read_gains, runs = reader(corner)
        chosen = trim.choose_code(read_gains)
        servo = corner.name in SERVO_CORNERS or os.environ.get("LUZPAR_SERVO_CORNERS") == "all"
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            offset_run = pool.submit(servo_runs, corner, chosen.code) if servo else None
            decks = {"tones": tone_deck(corner, chosen.code)}
            if servo:
                decks["servo_on"] = servo_deck(corner, chosen.code, 0.0, SOURCE_RESISTANCE,
                                               SERVO_START + 1 / post.SIGNAL, "servo_on.dat")
            simulate.run_together(corner, decks, minutes=60)
            correction = offset_run.result()[1] if offset_run is not None else None
        small = post.tone(corner.folder, "tones", SMALL_START)
        large = post.tone(corner.folder, "tones", LARGE_START)
        ota_cm_2f = post.ota_common_mode(corner.folder, "tones", LARGE_START)
        if servo:
            servo_on = post.tone(corner.folder, "servo_on", SERVO_START)
            servo_offset = post.tone(corner.folder, "servo_offset", SERVO_START)
            servo_idd = post.supply_current(corner.folder, "servo_on", SERVO_START, SERVO_START + 1 / post.SIGNAL)
            drift = drift_uv(corner, "servo_offset.dat")
    except (SimulationError, MeasureError, trim.TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {chosen.code}")
    print(f"trim_reading_db = {chosen.gain_db:.4f}")
    print(f"trim_reads = {len(chosen.readings)}")
    print(f"trimmed_gain_db = {small['gain_db']:.4f}")
    # at tt the readings and the tone share temperature and supply, so this
    # is the reading error there and reading error plus drift elsewhere
    print(f"trim_reading_gap_db = {abs(small['gain_db'] - chosen.gain_db):.4f}")
    print(f"thd_db = {large['thd_db']:.3f}")
    print(f"ota_cm_2f_mv = {ota_cm_2f:.4f}")
    for code, gain in sorted(chosen.readings.items()):
        print(f"reading_db_code{code} = {gain:.4f}")
    print(f"large_gain_db = {large['gain_db']:.4f}")
    if not servo:
        return 0
    print(f"servo_on_gain_db = {servo_on['gain_db']:.4f}")
    print(f"servo_on_thd_db = {servo_on['thd_db']:.3f}")
    print(f"servo_offset_gain_db = {servo_offset['gain_db']:.4f}")
    print(f"servo_gain_shift_db = {abs(servo_on['gain_db'] - large['gain_db']):.4f}")
    print(f"servo_offset_gain_shift_db = {abs(servo_offset['gain_db'] - large['gain_db']):.4f}")
    print(f"servo_offset_thd_db = {servo_offset['thd_db']:.3f}")
    print(f"servo_drift_uv = {drift:.3f}")
    print(f"servo_probe_correction_mv = {correction * 1e3:.3f}")
    print(f"servo_idd_ua = {servo_idd:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
