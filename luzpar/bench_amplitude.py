# ----------------------------------------------------------------------------
# bench_amplitude.py   Channel THD at one input amplitude
# ----------------------------------------------------------------------------
"""THD of the transistor channel at the trimmed code and one 100 Hz amplitude.

The code is chosen by the production trim procedure on the same part, as
the trim bench chooses it. The amplitude in mVpp comes from
$SIGNOFF_AMPLITUDE (signoff sim --at amplitude=...), and
scripts/thd_curve.py collects the runs into the datasheet's THD curve.
"""

import os
import sys

from luzpar import post, simulate, trim
from luzpar.bench_trim import DUT, TONE_SAVE, reader
from luzpar.measure import MeasureError
from luzpar.simulate import SimulationError

START = 2.5e-3             # one 100 Hz period from here, as in the channel bench


def amplitude_deck(corner, code, peak):
    return f"""{simulate.preamble(corner)}
.include "{simulate.ROOT / 'benches' / 'stimulus.spice'}"
.include "{simulate.ROOT / 'benches' / 'trim_code.spice'}"
.param reset_release = 20u
.param code = {code}
vin_p   src_p  0      sin({{vdd/2}} {peak / 2:g} 100 0 0 -90)
vin_m   src_m  0      sin({{vdd/2}} {-peak / 2:g} 100 0 0 -90)
rsrc_p  src_p  in_p   100k
rsrc_m  src_m  in_m   100k
{DUT}
{simulate.channel_transient(START + 1 / post.SIGNAL, "amplitude.dat", TONE_SAVE)}"""


def main():
    try:
        corner = simulate.corner_from_environment()
        amplitude = float(os.environ["SIGNOFF_AMPLITUDE"])
        if not amplitude > 0:
            raise MeasureError(f"amplitude of {amplitude:g} mVpp")
        read_gains, _ = reader(corner)
        code = trim.choose_code(read_gains).code
        simulate.run(corner, "amplitude", amplitude_deck(corner, code, amplitude * 1e-3 / 2), minutes=60)
        figures = post.tone(corner.folder, "amplitude", START)
        common = post.ota_common_mode(corner.folder, "amplitude", START)
    except KeyError:
        print("amplitude: SIGNOFF_AMPLITUDE is not set; run with signoff sim --at amplitude=...", file=sys.stderr)
        return 1
    except (ValueError, SimulationError, MeasureError, trim.TrimError) as error:
        print(f"amplitude: {error}", file=sys.stderr)
        return 1
    print(f"amplitude_mvpp = {amplitude:g}")
    print(f"amplitude_code = {code}")
    print(f"amplitude_gain_db = {figures['gain_db']:.4f}")
    print(f"amplitude_thd_db = {figures['thd_db']:.3f}")
    print(f"amplitude_ota_cm_2f_mv = {common:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
