# ----------------------------------------------------------------------------
# bench_servo.py   DC servo loop from block runs and the loop model
# ----------------------------------------------------------------------------
"""The servo loop's corner, range, settling and electrode current at the corner.

Block runs give the model its parameters: the servo block bench (the
integrator's unity-gain frequency in both states, its thresholds, range and
slew), three held-phase runs of the channel core at the mid code that give
the signed coupling of the integrator's state against the input at the OTA
output, and the array's Cin for the electrodes' current. The channel's gain
is the trimmed 48 dB. luzpar.servo then gives f_hp and the settling from a lead-on step with
the output saturated, with the integrator's input pair saturating beyond
its linear range in both states.
"""

import math
import re
import sys

from luzpar import blocks, measure, servo, simulate
from luzpar.measure import MeasureError
from luzpar.simulate import SimulationError

LEAD_ON_OFFSET = 0.3
# the loop is judged at the trimmed gain, near which the trim holds every
# part, and its coupling at the mid code
TRIM_GAIN = 10 ** (48 / 20)
CODE = 8
STEP = 1e-3                # V, input step of the coupling runs
STATE_STEP = 20e-3         # V, integrator state step of the coupling runs
STATE = ("xcore.xservo.int_p", "xcore.xservo.int_m")
STATE_COMMON = 0.9
LINEAR = 0.07              # V, the integrator pair's linear range (servo block, every corner)
FAST_INPUT = 0.5           # V, input at which the block bench reads the fast state's ramp
BLOCK_DECK = simulate.ROOT / "benches" / "servo_block.sp"
FIGURE = re.compile(r"^\s*(servo_\w+)\s*=\s*(\S+)\s*$", re.M)
OTA = re.compile(r"^ota_v = (\S+)\s*$", re.M)


# ----------------------------------------------------------------------------
# Coupling of the state at the OTA
# ----------------------------------------------------------------------------

def coupling_deck(corner, code, step, state_step, common):
    """Held-phase core with dsl_en high, an input step and a state step, both present from the start.

    Both reach the OTA gates when settle falls, the input through Cin and
    the state through C_hp, and the OTA output is read before the
    pseudo-resistors move the gates.
    """
    phases = simulate.held_phases(settling=True).replace("vphase_dsl_en dsl_en 0 {vdd*0}", "vphase_dsl_en dsl_en 0 {vdd}")
    return f"""{simulate.preamble(corner)}
.include "{simulate.ROOT / 'benches' / 'trim_code.spice'}"
.param code = {code}
vdd      vdd   0     {{vdd}}
iibias   vdd   ibias 100n
{phases}
ecm      cm    0     vdd 0 0.5
vin_p    src_p cm    {step / 2:g}
vin_m    src_m cm    {-step / 2:g}
rsrc_p   src_p in_p  100k
rsrc_m   src_m in_m  100k
xcore in_p in_m out_p out_m ch1 ch1_b ch2 ch2_b p2 p2_b p4 p4_b settle settle_b dsl_en trim0 trim1 trim2 trim3 ibias vdd 0 luzpar_core
cload_p  out_p 0     2p
cload_m  out_m 0     2p
.ic v({STATE[0]})={common + state_step / 2:.9g} v({STATE[1]})={common - state_step / 2:.9g}
.option abstol=1e-16
.control
tran 1u {simulate.SETTLE_END + 100e-6:g} 0 2u
let last = length(time) - 1
let ota = v(xcore.ota_p)[last] - v(xcore.ota_m)[last]
echo "ota_v = $&ota"
.endc"""


def coupling(corner, code, common):
    """Signed C_hp / Cin at the OTA: the state's effect over the input's, same sign when the loop is negative."""
    runs = {"coupling_base": (0.0, 0.0), "coupling_input": (STEP, 0.0), "coupling_state": (0.0, STATE_STEP)}
    logs = simulate.run_together(corner, {name: coupling_deck(corner, code, step, state, common)
                                          for name, (step, state) in runs.items()})
    ota = {}
    for name, log in logs.items():
        found = OTA.findall(log)
        if len(found) != 1:
            raise MeasureError(f"{name}: {len(found)} lines of ota_v, not one")
        ota[name] = float(found[0])
    per_input = (ota["coupling_input"] - ota["coupling_base"]) / STEP
    per_state = (ota["coupling_state"] - ota["coupling_base"]) / STATE_STEP
    if per_input == 0:
        raise MeasureError("the input step did not reach the OTA output")
    return per_state / per_input


# ----------------------------------------------------------------------------
# Servo block
# ----------------------------------------------------------------------------

def block_figures(corner):
    """The servo block bench's figures at the corner."""
    deck = BLOCK_DECK.read_text()
    log = simulate.run(corner, "servo_block", f"{simulate.preamble(corner)}\n{deck}")
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    if not figures:
        raise MeasureError("servo_block printed no figures")
    return figures


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    try:
        corner = simulate.corner_from_environment()
        log = simulate.run(corner, "block_caps", blocks.caps_deck(corner, []))
        cin = blocks.printed(log, "cin")
        block = block_figures(corner)
        loop = servo.Loop(
            gain=TRIM_GAIN,
            coupling=coupling(corner, CODE, STATE_COMMON),
            unity=block["servo_fint_mhz"] * 1e-3,
            unity_fast=block["servo_fint_fast_mhz"] * 1e-3,
            enter=block["servo_fast_on_v"],
            release=block["servo_fast_off_v"],
            linear=LINEAR,
            # the block bench reads the fast state's ramp at FAST_INPUT
            slew_fast=2 * math.pi * block["servo_fint_fast_mhz"] * 1e-3 * FAST_INPUT,
            state_range=block["servo_range_v"])
        servo.check(loop)
        corner_hz = servo.corner_frequency(loop)
        # a positive loop never settles, and its row then has no figure
        settling = servo.settling_time(loop, LEAD_ON_OFFSET) if corner_hz > 0 else None
    except (SimulationError, MeasureError, blocks.BlockError, servo.ServoError, KeyError) as error:
        print(f"servo_loop: {error}", file=sys.stderr)
        return 1
    print(f"servo_coupling = {loop.coupling:.5f}")
    print(f"servo_fhp_hz = {corner_hz:.4f}")
    print(f"servo_fhp_fast_hz = {loop.gain * loop.coupling * loop.unity_fast:.3f}")
    print(f"servo_offset_range_mv = {servo.offset_range(loop) * 1e3:.1f}")
    if settling is not None:
        print(f"servo_settle_s = {settling:.3f}")
    print(f"electrode_current_na = {servo.electrode_current(LEAD_ON_OFFSET, cin) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
