# ----------------------------------------------------------------------------
# servo.py   Model of the DC servo loop
# ----------------------------------------------------------------------------
"""DC servo loop of the channel, after "A Discrete-Time MOS Parametric
Amplifier-Based Chopped Signal Demodulator", Section II-B.

The integrator senses the output, its state is chopped onto C_hp, and C_hp
returns charge to the OTA gates as Cin takes it from the electrodes. Seen
from the input, the state is an offset of -V_int C_hp / Cin, so the loop
gain is G (C_hp / Cin) f_int / jf, with G the channel's gain.
"""

import dataclasses
import math

import numpy as np

CHOP_FREQUENCY = 4e3
BAND = (0.5, 150.0)
SETTLED = 100e-6           # V, input-referred residual that counts as settled: the offset limit


class ServoError(ValueError):
    """Loop parameters that the model cannot use."""


@dataclasses.dataclass
class Loop:
    gain: float                # channel gain, output over input
    coupling: float            # signed C_hp / Cin seen at the OTA: positive closes a negative loop
    unity: float               # Hz, integrator's unity-gain frequency, normal state
    unity_fast: float          # Hz, in the fast-settle state
    enter: float               # V, output difference that starts the fast-settle state
    release: float             # V, output difference below which it ends
    linear: float              # V, output difference beyond which the integrator's input pair saturates
    slew_fast: float           # V/s, the state's rate in the fast-settle state with the pair saturated
    state_range: float         # V, largest state difference that the integrator holds
    hp_noise: float = 0.0      # V rms, state noise at the hp plates in BAND


def check(loop):
    for name in ("gain", "unity", "unity_fast", "enter", "linear", "slew_fast", "state_range"):
        if not getattr(loop, name) > 0:
            raise ServoError(f"{name} must be positive, not {getattr(loop, name)}")
    if not 0 <= loop.release <= loop.enter:
        raise ServoError("thresholds must rise from release to enter")


def corner_frequency(loop):
    """High-pass corner f_hp = G (C_hp / Cin) f_int. Negative when C_hp feeds the loop back positively."""
    return loop.gain * loop.coupling * loop.unity


def offset_range(loop):
    """Largest electrode offset that the state can cancel, V_int C_hp / Cin."""
    return loop.state_range * abs(loop.coupling)


def electrode_current(offset, cin, frequency=CHOP_FREQUENCY):
    """DC current through each electrode: Cin swings by the offset at each of 2 fchop edges."""
    return 2 * frequency * cin * offset


def response(loop, frequency):
    """Channel transfer with the loop on, relative to the mid-band gain: jf / (jf + f_hp)."""
    frequency = np.asarray(frequency, dtype=float)
    return 1j * frequency / (1j * frequency + corner_frequency(loop))


def noise(loop):
    """Input-referred noise that the loop adds: the state noise at the hp plates through C_hp / Cin."""
    return loop.hp_noise * abs(loop.coupling)


def settling_time(loop, offset, step=1e-4, longest=60.0):
    """Time from a lead-on step of offset until the input-referred residual stays within SETTLED.

    The output is the residual times G. The integrator's pair saturates
    beyond linear, so the state moves at 2 pi f_int times the output clipped
    there, and in the fast-settle state at slew_fast times the clipped output
    over linear. The fast-settle state starts when the output exceeds enter
    and ends when it falls below release.
    """
    check(loop)
    if corner_frequency(loop) <= 0:
        raise ServoError("the loop is positive and never settles")
    if offset > offset_range(loop):
        raise ServoError(f"{offset * 1e3:.0f} mV is beyond the loop's range of {offset_range(loop) * 1e3:.0f} mV")
    cancelled, fast, time, settled_at = 0.0, False, 0.0, None
    while time < longest:
        residual = offset - cancelled
        output = loop.gain * residual
        if abs(output) >= loop.enter:
            fast = True
        elif abs(output) < loop.release:
            fast = False
        clipped = max(-loop.linear, min(loop.linear, output))
        if fast:
            rate = loop.slew_fast * clipped / loop.linear
        else:
            rate = 2 * math.pi * loop.unity * clipped
        cancelled += rate * abs(loop.coupling) * step
        time += step
        if abs(offset - cancelled) <= SETTLED:
            settled_at = settled_at if settled_at is not None else time
        else:
            settled_at = None
        if settled_at is not None and time - settled_at > 10 * step:
            return settled_at
    raise ServoError(f"not settled within {longest:g} s")
