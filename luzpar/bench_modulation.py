# ----------------------------------------------------------------------------
# bench_modulation.py   Gain modulation by the input common mode
# ----------------------------------------------------------------------------
"""Sidebands of a 1 mVpp 100 Hz tone under 100 mVpp of 50 Hz common mode.

The OTA's gain depends on how far its gates' common mode has moved from
the level that they held when settle fell, and the pseudo-resistors take
that level back to the bias only over seconds. So the sidebands depend on
the common mode's value at the release, and the bench runs two pairs: one
released at the common mode's mean, which is where the gates stand once
the pseudo-resistors have settled, and one released at its peak, as after a
reset or code change at the worst instant of the mains. The second run of
each pair inverts the tone and keeps the common mode. The four runs are
started together, and scripts/cm_modulation.py records the sidebands for
the datasheet.
"""

import sys

from luzpar import measure, post, rejection, simulate
from luzpar.bench_rejection import CODE, COMMON, DUT, START, head, imbalance, transient
from luzpar.measure import MeasureError
from luzpar.simulate import SimulationError

TEST = 0.5e-3              # differential peak, 1 mVpp
STOP = START + 1 / rejection.COMMON_TONE
MINUTES = 70
SAVE = "v(cm) v(src_p) v(src_m) v(out_p) v(out_m) v(xdut.settle)"
# settle falls eight chopping periods after the first clock edge that
# follows the reset release (10 us + 62.5 us), at 2.0725 ms
RELEASE = 2.0725e-3
RELEASE_TOLERANCE = 5e-6
# the common mode's phase at the release, in degrees: at its mean, rising,
# and at its peak
RELEASES = {"mean": 0.0, "peak": 90.0}


def phase(at_release):
    """Phase of the common-mode sine at 0 s that puts it at at_release degrees when settle falls."""
    return (at_release - 360 * rejection.COMMON_TONE * RELEASE) % 360


def modulation_deck(corner, name, sign, release):
    """Common mode through the imbalance with the tone of the sign given on top."""
    tone = rejection.TEST_TONE
    return f"""{head(corner)}

vsupply supply 0     {{vdd}}
vcm     cm     0     sin({{vdd/2}} {COMMON:g} {rejection.COMMON_TONE:g} 0 0 {phase(RELEASES[release]):.6f})
vtest_p src_p  cm    sin(0 {sign * TEST / 2:g} {tone:g})
vtest_m src_m  cm    sin(0 {-sign * TEST / 2:g} {tone:g})

{imbalance("src_p")}
rsrc_p  imb_p  in_p  100k
rsrc_m  src_m  in_m  100k

{DUT}
{transient(STOP, f"{name}.dat", SAVE)}"""


def settle_fall(record):
    """Time at which settle first falls below the released level."""
    time, level = record["time"], record[rejection.SETTLE]
    below = (level[1:] < post.SETTLE_LOW) & (level[:-1] >= post.SETTLE_LOW)
    if not below.any():
        raise MeasureError("settle never falls")
    return float(time[1:][below][0])


def figures(folder, release):
    records = [measure.read_record(folder / f"{release}_{run}.dat", rejection.MODULATION_NAMES) for run in ("a", "b")]
    for record in records:
        fall = settle_fall(record)
        if abs(fall - RELEASE) > RELEASE_TOLERANCE:
            raise MeasureError(f"settle fell at {fall * 1e3:.4f} ms, not at the {RELEASE * 1e3:.4f} ms that sets the common mode's phase")
    pair = rejection.Pair(*records, names=rejection.MODULATION_NAMES)
    return rejection.sidebands(pair, START, STOP)


def main():
    try:
        corner = simulate.corner_from_environment()
        simulate.run_together(corner, {
            f"{release}_{run}": modulation_deck(corner, f"{release}_{run}", sign, release)
            for release in RELEASES for run, sign in (("a", 1), ("b", -1))
        }, MINUTES)
        results = {release: figures(corner.folder, release) for release in RELEASES}
    except (SimulationError, MeasureError) as error:
        print(f"modulation: {error}", file=sys.stderr)
        return 1
    print(f"modulation_code = {CODE}")
    for release, values in results.items():
        for name, value in values.items():
            print(f"modulation_{release}_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
