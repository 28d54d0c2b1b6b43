# ----------------------------------------------------------------------------
# bench_trim.py   Trim procedure on the transistor channel
# ----------------------------------------------------------------------------
"""Run the production trim on the whole channel, then measure the trimmed part.

The code is chosen as a tester would, at 27 C and 1.8 V on the corner's
process, from DC step readings. The part then keeps that code at the corner's
own temperature and supply, where the 100 Hz gain (1 mVpp) and THD (2 mVpp)
are measured.
"""

import sys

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

DUT = "xdut in_p in_m out_p out_m clk rst_n trim0 trim1 trim2 trim3 ibias vdd 0 luzpar"
SAVE = "v(src_p) v(src_m) v(out_p) v(out_m) v(xdut.settle)"
TONE_SAVE = SAVE + " v(xdut.xcore.ota_p) v(xdut.xcore.ota_m)"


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
.param code = {code}
vin_p   src_p  join_p sin({{vdd/2}} {SMALL / 2:g} 100 0 0 -90)
vin_m   src_m  join_m sin({{vdd/2}} {-SMALL / 2:g} 100 0 0 -90)
vmore_p join_p 0      sin(0 {SMALL / 2:g} 100 {SWITCH:g} 0 0)
vmore_m join_m 0      sin(0 {-SMALL / 2:g} 100 {SWITCH:g} 0 0)
rsrc_p  src_p  in_p   100k
rsrc_m  src_m  in_m   100k
{DUT}
{simulate.channel_transient(LARGE_START + 1 / post.SIGNAL, "tones.dat", TONE_SAVE)}"""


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
        simulate.run(corner, "tones", tone_deck(corner, chosen.code))
        small = post.tone(corner.folder, "tones", SMALL_START)
        large = post.tone(corner.folder, "tones", LARGE_START)
        ota_cm_2f = post.ota_common_mode(corner.folder, "tones", LARGE_START)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
