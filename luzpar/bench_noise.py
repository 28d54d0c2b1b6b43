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

With dsl_en high the servo adds the noise of its hp plates through
C_hp / Cin, from a .noise of the servo block with its drivers held near
mid-supply at DC, and that share is added to the worst figure. The
channel's loop, which holds that noise down below f_hp, is left out, so the
share reads high.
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
# servo: C_hp of one side, Cin / C_hp in MIM units, the output common mode at
# each corner (channel bench, code 8 or 9) and the drivers' held levels
CHP = 2.54e-12
CIN_OVER_CHP = 200 / 48
SERVO_COMMON_MODE = {"tt": 0.59, "ss_cold": 0.51, "ff_hot": 0.70}
SERVO_STATE = (0.9, 0.5)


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
xcore in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b p2 p2_b p4 p4_b settle settle_b dsl_en trim0 trim1 trim2 trim3 ibias vdd 0 luzpar_core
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


def servo_deck(corner):
    """.noise of the servo block at its hp plates, its integrator held near mid-supply at DC only.

    At DC the integrator sits at a rail, so an ideal loop through an
    inductor of 1e11 H sets each driver's gate, which holds its output near
    the level given and leaves every frequency of the band free. The output
    chopper is held in ch1, so hp is the drivers' output.
    """
    return f"""{simulate.preamble(corner)}
.options sparse abstol=1e-16
vdd      vdd   0     {{vdd}}
iib      vdd   ib    50n
vch1     ch1   0     {{vdd}}
vch1b    ch1_b 0     0
vch2     ch2   0     0
vch2b    ch2_b 0     {{vdd}}
vset     settle 0    0
vsetb    settle_b 0  {{vdd}}
vdsl     dsl_en 0    {{vdd}}
vout_p   out_p 0     {SERVO_COMMON_MODE[corner.name]:g}
vout_m   out_m 0     {SERVO_COMMON_MODE[corner.name]:g}
xservo   out_p out_m hp_p hp_m ch1 ch1_b ch2 ch2_b settle settle_b dsl_en ib vdd 0 servo
chp_p    hp_p  0     {CHP:g}
chp_m    hp_m  0     {CHP:g}
bhold_p  hold_p 0    v=0.37+3*(v(xservo.int_p)-{SERVO_STATE[0]:g})
lhold_p  hold_p xservo.vg_p 1e11
bhold_m  hold_m 0    v=0.37+3*(v(xservo.int_m)-{SERVO_STATE[1]:g})
lhold_m  hold_m xservo.vg_m 1e11
vnoise   drive 0     dc 0 ac 1
rnoise   drive 0     1
.control
noise v(hp_p, hp_m) vnoise dec 20 0.1 10k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata servo_density.dat onoise_spectrum
.endc"""


def servo_share(corner):
    """Input-referred noise that the servo adds over BAND: its hp noise through C_hp / Cin."""
    simulate.run(corner, "servo_noise", servo_deck(corner))
    record = measure.read_record(corner.folder / "servo_density.dat", ["onoise_spectrum"])
    frequency, density = record["frequency"], record["onoise_spectrum"]
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if inside.sum() < 10:
        raise MeasureError("the servo's noise record does not cover the band")
    return math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])) / CIN_OVER_CHP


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
        share = servo_share(corner)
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
    print(f"servo_share_uvrms = {share * 1e6:.4f}")
    # the loop's share adds to the channel's own, with C_hp on the gates in both
    print(f"noise_servo_uvrms = {math.hypot(worst, share * 1e6):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
