# ----------------------------------------------------------------------------
# bench_noise.py   Input-referred noise estimate of the channel
# ----------------------------------------------------------------------------
"""Noise estimate: .noise on the schematic in one phase, folded by the model.

The channel core runs with the chopper in ch1, varactors A1 and B1 tracking
(p2 high) and settle low, phases held by DC sources. Its operating point
starts from the levels at the end of a held-phase run that begins in
settle, as the channel does. .ac gives the bandwidth at the varactor input
and .noise the input-referred density at sf_in's outputs, with noiseless
source resistors. luzpar.fold then chops, folds and
adds the read kT/C, at codes 0, 8 and 15, and the worst is the figure. This
is an estimate, since ngspice has no periodic noise analysis.
"""

import math
import sys

import numpy as np

from luzpar import fold, measure, simulate
from luzpar.measure import MeasureError
from luzpar.simulate import SimulationError

CODES = (0, 8, 15)
CHOP_FREQUENCY = 4e3
TRACK_DUTY = 0.25
SOURCE_RESISTANCE = 100e3
BAND = (0.5, 150.0)
# hold node: sf_out gate, two read switches and wiring
HOLD_CAPACITANCE = 0.1e-12
# read kT/C is referred by Cin/Cf alone, which leaves out the varactor gain and overstates it
READ_GAIN = 100.0


def circuit(corner, code, settling=False):
    """The channel core at the code with its phases held, without a control block."""
    return f"""{simulate.preamble(corner)}
.include "{simulate.ROOT / 'benches' / 'trim_code.spice'}"
.options sparse
.param code = {code}
vdd      vdd   0     {{vdd}}
iibias   vdd   ibias 100n
{simulate.held_phases(settling)}
vin      drive 0     dc 0 ac 1
ecm      cm    0     vdd 0 0.5
ein_p    src_p cm    drive 0 0.5
ein_m    src_m cm    drive 0 -0.5
rsrc_p   src_p in_p  {SOURCE_RESISTANCE:g} noisy=0
rsrc_m   src_m in_m  {SOURCE_RESISTANCE:g} noisy=0
xcore in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b p2 p2_b p4 p4_b settle settle_b trim0 trim1 trim2 trim3 ibias vdd 0 luzpar_core
cload_p  out_p 0     2p
cload_m  out_m 0     2p"""


def deck(corner, code, name):
    """.ac and .noise of the held circuit, from the levels that a settling run of it (name) ends at."""
    nodesets = simulate.settled_nodesets(corner, name, circuit(corner, code, settling=True))
    return f"""{circuit(corner, code)}
{nodesets}
.control
ac dec 20 1 1meg
let gain = abs(v(xcore.sf_p) - v(xcore.sf_m))
set wr_singlescale
set wr_vecnames
wrdata gain.dat gain
noise v(xcore.sf_p, xcore.sf_m) vin dec 20 1 1meg
setplot noise1
wrdata density.dat inoise_spectrum
.endc"""


def bandwidth(record):
    """-3 dB frequency of the gain record against its value at the chopping frequency.

    The signal reaches the varactors at the chopping frequency. Below a few
    tens of Hz the pseudo-resistors and Cf roll the one-phase gain off (near
    37 Hz at ff_hot), so a low reference would move the edge.
    """
    frequency, gain = record["frequency"], record["gain"]
    reference = float(np.interp(CHOP_FREQUENCY, frequency, gain))
    below = np.flatnonzero((gain < reference / math.sqrt(2)) & (frequency > CHOP_FREQUENCY))
    if reference <= 0 or below.size == 0:
        raise MeasureError("the gain to the varactor input never falls 3 dB")
    return float(frequency[below[0]])


def main():
    try:
        corner = simulate.corner_from_environment()
        results = {}
        for code in CODES:
            simulate.run(corner, f"noise_code{code}", deck(corner, code, f"noise_settle_code{code}"))
            gain = measure.read_record(corner.folder / "gain.dat", ["gain"])
            density = measure.read_record(corner.folder / "density.dat", ["inoise_spectrum"])
            edge = bandwidth(gain)
            results[code] = (edge, fold.estimate(density["frequency"], density["inoise_spectrum"], CHOP_FREQUENCY, TRACK_DUTY,
                                                 edge, HOLD_CAPACITANCE, READ_GAIN, corner.temp, BAND))
    except (SimulationError, MeasureError, fold.NoiseError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for code, (edge, estimate) in results.items():
        print(f"noise_uvrms_code{code} = {estimate.total_uvrms:.4f}")
        print(f"white_nv_code{code} = {estimate.white_nv:.3f}")
        print(f"folded_nv_code{code} = {estimate.folded_nv:.3f}")
        print(f"bandwidth_khz_code{code} = {edge / 1e3:.3f}")
    worst = max(estimate.total_uvrms for _, estimate in results.values())
    middle = results[8][1]
    print(f"flicker_uvrms = {middle.flicker_uvrms:.4f}")
    print(f"read_ktc_uvrms = {middle.read_uvrms:.4f}")
    print(f"source_noise_uvrms = {fold.resistor_noise(corner.temp, 2 * SOURCE_RESISTANCE, BAND) * 1e6:.4f}")
    print(f"noise_uvrms = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
