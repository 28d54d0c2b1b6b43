# ----------------------------------------------------------------------------
# bench_rejection.py   Common-mode and supply rejection of the channel
# ----------------------------------------------------------------------------
"""Run the two rejection pairs and the gain run together, then print the figures.

The common-mode pair carries 100 mVpp at 50 Hz on both inputs through the
electrode imbalance, and the ripple pair 10 mVpp at 100 Hz on the supply with
the inputs held at vdd/2. The second run of each pair inverts its stimulus,
and no run carries a differential signal. The gain run reads the gain at the
same code from a DC step.
"""

import math
import sys

from luzpar import measure, post, rejection, simulate
from luzpar.measure import MeasureError
from luzpar.simulate import SimulationError

CODE = 8
COMMON = 50e-3             # peak, 100 mVpp
RIPPLE = 5e-3              # peak, 10 mVpp
COMMON_STOP = 14.5e-3
RIPPLE_STOP = 12.5e-3      # one whole 100 Hz period after START
START = 2.5e-3
LATE_START = 4.5e-3
FIRST = 2e-3
STEP = 0.5e-3
# Five runs share the cores, so the limit keeps twice the 21 min that a
# 14.5 ms run takes at 87.6 s of CPU for each ms on one whole core.
MINUTES = 55

IMBALANCE_R = 51e3
IMBALANCE_C = 47e-9
OPEN = 2.2e-3

# The imbalance is shorted until OPEN, after settle has fallen, because the
# gates held during settle draw several times the common-mode current that
# they draw later, and the network would start the window about 4 uV away from
# its steady state. The common mode's phase then puts the network's
# steady-state voltage through zero at OPEN, for an input current that leads
# the common mode by 90 degrees.
COMMON_PHASE = (90 + math.degrees(math.atan(2 * math.pi * rejection.COMMON_TONE * IMBALANCE_R * IMBALANCE_C))
                - 360 * rejection.COMMON_TONE * OPEN) % 180

DUT = "xdut in_p in_m out_p out_m clk rst_n trim0 trim1 trim2 trim3 ibias supply 0 luzpar"
COMMON_SAVE = "v(cm) v(imb_p) v(out_p) v(out_m) v(xdut.xcore.ota_p) v(xdut.xcore.ota_m) v(xdut.settle)"
RIPPLE_SAVE = "v(supply) v(out_p) v(out_m) v(xdut.settle)"
GAIN_SAVE = "v(out_p) v(out_m) v(xdut.settle)"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def transient(stop, record, save):
    return f""".option klu
.control
set num_threads=1
save {save}
tran 0.5u {stop:.9g} 0 5u
rusage trantime
set wr_singlescale
set wr_vecnames
wrdata {record} {save}
.endc"""


def head(corner):
    return f"""{simulate.preamble(corner)}
.include "{simulate.ROOT / 'benches' / 'stimulus.spice'}"
.include "{simulate.ROOT / 'benches' / 'trim_code.spice'}"
.param reset_release = 20u
.param code = {CODE}"""


def imbalance(source):
    """Electrode imbalance from source to imb_p, shorted until OPEN."""
    return f"""* electrode imbalance, 51 kOhm || 47 nF in series with in_p
rimb    {source:<6} imb_p {IMBALANCE_R:g}
cimb    {source:<6} imb_p {IMBALANCE_C:g}
simb    {source:<6} imb_p hold  0     imbalance_short
vhold   hold   0     pwl(0 1 {OPEN - 1e-6:g} 1 {OPEN:g} 0)
.model imbalance_short sw vt=0.5 vh=0.1 ron=1 roff=1e12"""


def common_deck(corner, name, sign):
    """Common mode through the imbalance with the sign given, steady supply."""
    return f"""{head(corner)}

* macro supply; vdd of the stimulus feeds ibias alone
vsupply supply 0     {{vdd}}
vcm     cm     0     sin({{vdd/2}} {sign * COMMON:g} {rejection.COMMON_TONE:g} 0 0 {COMMON_PHASE})

{imbalance("cm")}
rsrc_p  imb_p  in_p  100k
rsrc_m  cm     in_m  100k

{DUT}
{transient(COMMON_STOP, f"{name}.dat", COMMON_SAVE)}"""


def ripple_deck(corner, name, sign):
    """Ripple on the macro supply with the sign given, inputs held at vdd/2."""
    return f"""{head(corner)}

* macro supply with its ripple; vdd of the stimulus feeds ibias alone
vsupply supply 0     sin({{vdd}} {sign * RIPPLE:g} {rejection.SUPPLY_TONE:g})
vcm     cm     0     {{vdd/2}}
rsrc_p  cm     in_p  100k
rsrc_m  cm     in_m  100k

{DUT}
{transient(RIPPLE_STOP, f"{name}.dat", RIPPLE_SAVE)}"""


def gain_deck(corner, name):
    """+0.5 mV then -0.5 mV differential from FIRST + ZERO, as the codes bench reads them."""
    zero, hold = post.ZERO, post.HOLD
    return f"""{head(corner)}

vcm_p    cm_p  0     {{vdd/2}}
vcm_m    cm_m  0     {{vdd/2}}
vplus_p  mid_p cm_p  pulse(0 {STEP / 2:g}  {FIRST + zero:g}        10u 10u {hold - 10e-6:g} 1)
vminus_p src_p mid_p pulse(0 {-STEP / 2:g} {FIRST + zero + hold:g} 10u 10u {hold - 10e-6:g} 1)
vplus_m  mid_m cm_m  pulse(0 {-STEP / 2:g} {FIRST + zero:g}        10u 10u {hold - 10e-6:g} 1)
vminus_m src_m mid_m pulse(0 {STEP / 2:g}  {FIRST + zero + hold:g} 10u 10u {hold - 10e-6:g} 1)
rsrc_p   src_p in_p  100k
rsrc_m   src_m in_m  100k

vsupply  supply 0    {{vdd}}
{DUT}
{transient(FIRST + post.SLOT, f"{name}.dat", GAIN_SAVE)}"""


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def pair(folder, name, names):
    first = measure.read_record(folder / f"{name}_a.dat", names)
    second = measure.read_record(folder / f"{name}_b.dat", names)
    return rejection.Pair(first, second, names)


def figures(folder):
    """Every figure of the bench from the records in folder."""
    common = pair(folder, "common", rejection.COMMON_NAMES)
    ripple = pair(folder, "ripple", rejection.RIPPLE_NAMES)
    step = measure.read_record(folder / "gain.dat", [rejection.OUT_P, rejection.OUT_M, rejection.SETTLE])
    gain = post.step_gains(step, [(FIRST, CODE)], STEP)[0]

    # the imbalance must open after settle has fallen
    common.released(OPEN + post.CHOP_PERIOD, COMMON_STOP)
    early = rejection.cmrr(common, gain, START, COMMON_STOP)
    early.update(rejection.psrr(ripple, gain, START, RIPPLE_STOP))
    late = rejection.cmrr(common, gain, LATE_START, COMMON_STOP)
    late.update(rejection.psrr(ripple, gain, LATE_START, RIPPLE_STOP))

    results = {"rejection_gain_db": gain}
    results.update(early)
    results["cmrr_late_db"] = late["cmrr_db"]
    results["psrr_late_db"] = late["psrr_db"]
    results["rejection_window_shift_db"] = rejection.window_shift(early, late)
    results["ota_cm_50hz_mv"] = rejection.ota_common_mode(common, START, COMMON_STOP)
    return results


def main():
    try:
        corner = simulate.corner_from_environment()
        simulate.run_together(corner, {
            "common_a": common_deck(corner, "common_a", 1),
            "common_b": common_deck(corner, "common_b", -1),
            "ripple_a": ripple_deck(corner, "ripple_a", 1),
            "ripple_b": ripple_deck(corner, "ripple_b", -1),
            "gain": gain_deck(corner, "gain"),
        }, MINUTES)
        results = figures(corner.folder)
    except (SimulationError, MeasureError) as error:
        print(f"rejection: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
