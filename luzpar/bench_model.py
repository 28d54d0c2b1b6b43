# ----------------------------------------------------------------------------
# bench_model.py   Model against transistors on trimmed gain
# ----------------------------------------------------------------------------
"""Block runs at the corner, the model's gain at every code, the trim
procedure on the model's readings, and one whole-channel transient at the
code it picks. The model and the transistors are compared at the corner's
own temperature and supply.

    LUZPAR_MODEL_BLOCKS_ONLY=1 stops after the model, for the records that
    are made outside CI, and leaves parameters.json in the run folder.
"""

import os
import sys

from luzpar import blocks, model, post, simulate, trim
from luzpar.measure import MeasureError
from luzpar.simulate import SimulationError

SMALL = 0.5e-3             # differential peak of 1 mVpp
START = 2.5e-3
# A fit over 0.6 of a period reads within 0.004 dB of a whole period's DFT
# on the channel at code 9 (model bench records, tt, ss_cold and ff_hot),
# and saves 4 ms of the most costly transient in the sign-off run.
WINDOW = 6e-3

DUT = "xdut in_p in_m out_p out_m clk rst_n trim0 trim1 trim2 trim3 ibias vdd 0 luzpar"
SAVE = "v(src_p) v(src_m) v(out_p) v(out_m) v(xdut.settle)"


def tone_deck(corner, code):
    """100 Hz at 1 mVpp at the code, read over WINDOW after settle."""
    return f"""{simulate.preamble(corner)}
.include "{simulate.ROOT / 'benches' / 'stimulus.spice'}"
.include "{simulate.ROOT / 'benches' / 'trim_code.spice'}"
.param reset_release = 20u
.param code = {code}
vin_p   src_p  0      sin({{vdd/2}} {SMALL / 2:g} 100 0 0 -90)
vin_m   src_m  0      sin({{vdd/2}} {-SMALL / 2:g} 100 0 0 -90)
rsrc_p  src_p  in_p   100k
rsrc_m  src_m  in_m   100k
{DUT}
{simulate.channel_transient(START + WINDOW, "tone.dat", SAVE)}"""


def main():
    try:
        corner = simulate.corner_from_environment()
        parameters = blocks.run(corner)
        parameters.save(corner.folder / "parameters.json")
        gains = model.gains_db(parameters)
        chosen = trim.choose_code(lambda codes: {code: gains[code] for code in codes})
        noise = model.input_noise(parameters)
        for code, gain in gains.items():
            print(f"model_gain_db_code{code} = {gain:.4f}")
        print(f"model_code = {chosen.code}")
        print(f"model_trimmed_gain_db = {chosen.gain_db:.4f}")
        print(f"model_demod_gain_db = {gains[8] - model.cin_over_cf_db(parameters):.4f}")
        print(f"model_thd_db = {model.thd_db(parameters, chosen.code):.3f}")
        print(f"model_noise_uvrms = {noise.total_uvrms:.4f}")
        print(f"cin_over_cf_db = {model.cin_over_cf_db(parameters):.4f}")
        print(f"sfin_bandwidth_khz = {parameters.sfin_bandwidth / 1e3:.3f}")
        print(f"hold_capacitance_ff = {parameters.hold_capacitance * 1e15:.2f}")
        for side in blocks.SIDES:
            print(f"boost_gain_db_{side} = {model.side_boost_db(parameters, side, 8):.4f}")
            print(f"gate_parasitic_pf_{side} = {parameters.gate_parasitic[side] * 1e12:.4f}")
        if os.environ.get("LUZPAR_MODEL_BLOCKS_ONLY"):
            return 0
        simulate.run(corner, "tone", tone_deck(corner, chosen.code))
        trimmed = post.fitted_gain(corner.folder, "tone", START, START + WINDOW)
    except (SimulationError, MeasureError, blocks.BlockError, model.ModelError, trim.TrimError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"trimmed_gain_db = {trimmed:.4f}")
    print(f"model_error_db = {abs(chosen.gain_db - trimmed):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
