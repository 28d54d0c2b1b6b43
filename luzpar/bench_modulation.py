# ----------------------------------------------------------------------------
# bench_modulation.py   Gain modulation by the input common mode
# ----------------------------------------------------------------------------
"""Sidebands of a 1 mVpp 100 Hz tone under 100 mVpp of 50 Hz common mode.

Two runs are started together, the second with the tone inverted, and
scripts/cm_modulation.py records the sidebands for the datasheet.
"""

import sys

from luzpar import measure, rejection, simulate
from luzpar.bench_rejection import CODE, COMMON, COMMON_PHASE, DUT, START, head, imbalance, transient
from luzpar.measure import MeasureError
from luzpar.simulate import SimulationError

TEST = 0.5e-3              # differential peak, 1 mVpp
STOP = START + 1 / rejection.COMMON_TONE
MINUTES = 70
SAVE = "v(cm) v(src_p) v(src_m) v(out_p) v(out_m) v(xdut.settle)"


def modulation_deck(corner, name, sign):
    """Common mode through the imbalance with the tone of the sign given on top."""
    tone = rejection.TEST_TONE
    return f"""{head(corner)}

vsupply supply 0     {{vdd}}
vcm     cm     0     sin({{vdd/2}} {COMMON:g} {rejection.COMMON_TONE:g} 0 0 {COMMON_PHASE})
vtest_p src_p  cm    sin(0 {sign * TEST / 2:g} {tone:g})
vtest_m src_m  cm    sin(0 {-sign * TEST / 2:g} {tone:g})

{imbalance("src_p")}
rsrc_p  imb_p  in_p  100k
rsrc_m  src_m  in_m  100k

{DUT}
{transient(STOP, f"{name}.dat", SAVE)}"""


def figures(folder):
    records = [measure.read_record(folder / f"{name}.dat", rejection.MODULATION_NAMES) for name in ("tone_a", "tone_b")]
    pair = rejection.Pair(*records, names=rejection.MODULATION_NAMES)
    return rejection.sidebands(pair, START, STOP)


def main():
    try:
        corner = simulate.corner_from_environment()
        simulate.run_together(corner, {
            "tone_a": modulation_deck(corner, "tone_a", 1),
            "tone_b": modulation_deck(corner, "tone_b", -1),
        }, MINUTES)
        results = figures(corner.folder)
    except (SimulationError, MeasureError) as error:
        print(f"modulation: {error}", file=sys.stderr)
        return 1
    print(f"modulation_code = {CODE}")
    for name, value in results.items():
        print(f"modulation_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
