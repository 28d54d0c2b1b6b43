# ----------------------------------------------------------------------------
# model.py   Gain, distortion and noise model of the channel
# ----------------------------------------------------------------------------
"""Model of the chopper and DTPA channel, after "A Discrete-Time MOS Parametric
Amplifier-Based Chopped Signal Demodulator", Sections II and III.

The input is chopped onto Cin, amplified by Cin/Cf in a loop of finite gain,
buffered by sf_in onto the tracking varactors, boosted, read onto the hold
nodes and buffered by sf_out. Each function below is one of those effects.
The parameters come from block runs (luzpar.blocks).
"""

import math

import numpy as np
from scipy import interpolate

from luzpar import fold

CHOP_FREQUENCY = 4e3
TRACK_TIME = 62.5e-6       # one clk period
TRACK_DUTY = 0.25
BAND = (0.5, 150.0)
HARMONICS = 7              # THD counts the 2nd to the 7th, as the transient benches do


class ModelError(ValueError):
    """Parameters or inputs that the model cannot use."""


# ----------------------------------------------------------------------------
# Varactor
# ----------------------------------------------------------------------------

def sampled(inputs, values, level):
    """Value at level on a sampled curve (a charge curve or a DC transfer), extended linearly past its ends.

    A monotonic cubic joins the samples, because the kinks of a linear
    interpolation would add harmonics of their own.
    """
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    level = np.asarray(level, dtype=float)
    inside = interpolate.PchipInterpolator(inputs, values, extrapolate=True)(level)
    low_slope = (values[1] - values[0]) / (inputs[1] - inputs[0])
    high_slope = (values[-1] - values[-2]) / (inputs[-1] - inputs[-2])
    below = values[0] + low_slope * (level - inputs[0])
    above = values[-1] + high_slope * (level - inputs[-1])
    return np.where(level < inputs[0], below, np.where(level > inputs[-1], above, inside))


def boosted_level(curve, gate_parasitic, track_level):
    """Gate level after the boost, by charge conservation on the floating gate.

    The gate tracks at track_level with source and drain low, then floats
    while they rise. The charge of the varactor and of the fixed parasitic
    together is kept, and the parasitic shares it (Eq. 5).
    """
    voltage = np.asarray(curve.voltage, dtype=float)
    held = sampled(voltage, curve.track, track_level) + gate_parasitic * np.asarray(track_level, dtype=float)
    boosted = np.asarray(curve.boost, dtype=float) + gate_parasitic * voltage
    if np.any(np.diff(boosted) <= 0):
        raise ModelError("the boosted charge curve does not rise with the gate level")
    # the curve is monotonic, so the inverse is an interpolation, extended linearly
    return sampled(boosted, voltage, held)


def shared_gain(track_capacitance, boost_capacitance, gate_parasitic):
    """Small-signal boost gain with a parasitic on the gate (Eq. 5)."""
    return (track_capacitance + gate_parasitic) / (boost_capacitance + gate_parasitic)


def first_harmonic(transfer, level, amplitude, points=256):
    """Harmonic amplitudes of transfer(level + amplitude sin) over one period, from the first up."""
    phase = 2 * math.pi * np.arange(points) / points
    spectrum = np.fft.rfft(transfer(level + amplitude * np.sin(phase))) * 2 / points
    return np.abs(spectrum[1:])


def boost_gain(curve, gate_parasitic, level, amplitude):
    """Large-signal boost gain of one side at a track common mode: first harmonic over amplitude."""
    return first_harmonic(lambda track: boosted_level(curve, gate_parasitic, track), level, amplitude)[0] / amplitude


# ----------------------------------------------------------------------------
# Loop, followers and read-out
# ----------------------------------------------------------------------------

def loop_gain(cin, cf, ota_gain):
    """Loop gain of the capacitive feedback around the OTA (Cin and Cf on each gate)."""
    return ota_gain * cf / (cin + cf)


def closed_loop_gain(cin, cf, ota_gain):
    """Cin/Cf, lowered by the finite loop gain."""
    loop = loop_gain(cin, cf, ota_gain)
    return cin / cf * loop / (1 + loop)


def settled(time, *bandwidths):
    """Share of a step that a chain of one-pole stages has reached after time.

    The chopped signal steps from -A to +A at each chopper edge, so the
    sample holds A (1 - 2 r), where r is the chain's residue.
    """
    rates = [2 * math.pi * bandwidth for bandwidth in bandwidths]
    if len(rates) == 1:
        residue = math.exp(-rates[0] * time)
    elif len(rates) == 2 and not math.isclose(rates[0], rates[1]):
        a, b = rates
        residue = (b * math.exp(-a * time) - a * math.exp(-b * time)) / (b - a)
    else:
        raise ModelError("settled() takes one or two unequal bandwidths")
    return 1 - 2 * residue


def follower_slope(inputs, outputs, level):
    """Small-signal gain of a follower at an input level, from its DC transfer."""
    slope = np.gradient(np.asarray(outputs, dtype=float), np.asarray(inputs, dtype=float))
    return float(np.interp(level, inputs, slope))


def zero_order_hold(frequency):
    """The output holds each read for half a chopping period."""
    return np.abs(np.sinc(np.asarray(frequency, dtype=float) / (2 * CHOP_FREQUENCY)))


def read_transfer(frequency, boost_capacitance, hold_capacitance):
    """Read-out by charge sharing onto the hold node, one read every half chopping period.

    Each read moves the hold node by the share a = Cb / (Cb + Ch) of the
    difference, a first-order filter at twice the chopping rate.
    """
    share = boost_capacitance / (boost_capacitance + hold_capacitance)
    delay = np.exp(-2j * math.pi * np.asarray(frequency, dtype=float) / (2 * CHOP_FREQUENCY))
    return np.abs(share / (1 - (1 - share) * delay))


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

def front_end(parameters):
    """Gain from the input pins to the varactor input, settled in the track phase."""
    frequency = np.asarray(parameters.loop_frequency)
    ota = np.asarray(parameters.ota_gain)
    low = (frequency >= 10) & (frequency <= 1e3)
    ota_gain = float(ota[low].max())
    crossing = unity_frequency(frequency, loop_gain(parameters.cin, parameters.cf, ota))
    return (closed_loop_gain(parameters.cin, parameters.cf, ota_gain) * parameters.sfin_gain
            * settled(TRACK_TIME, crossing, parameters.sfin_bandwidth))


def unity_frequency(frequency, gain):
    above = np.flatnonzero(gain >= 1)
    if above.size == 0 or above[-1] + 1 >= len(gain):
        raise ModelError("the loop gain never crosses one inside its record")
    index = above[-1]
    return float(np.exp(np.interp(0.0, [math.log(gain[index + 1]), math.log(gain[index])],
                                  [math.log(frequency[index + 1]), math.log(frequency[index])])))


def differential_transfer(parameters, code):
    """Differential output of the boost and read against the one-side signal at the varactors.

    A1 and A2 are read onto out_p and B1 and B2 onto out_m, and each
    output is the mean of its two interlaced varactors.
    """
    level = parameters.track_level[code]
    charge_curves, parasitic = parameters.charge, parameters.gate_parasitic

    def transfer(signal):
        plus = np.mean([boosted_level(charge_curves[side], parasitic[side], level + signal) for side in ("a1", "a2")], axis=0)
        minus = np.mean([boosted_level(charge_curves[side], parasitic[side], level - signal) for side in ("b1", "b2")], axis=0)
        return plus, minus

    return transfer


def output_transfer(parameters, code):
    """Differential channel output after sf_out against the one-side signal at the varactors."""
    transfer = differential_transfer(parameters, code)

    def output(signal):
        plus, minus = transfer(signal)
        return (sampled(parameters.sfout_input, parameters.sfout_output, plus)
                - sampled(parameters.sfout_input, parameters.sfout_output, minus))

    return output


def channel_gain_db(parameters, code, amplitude=1e-3, frequency=100.0):
    """Channel gain in dB at a code, for a differential input of amplitude volts peak to peak."""
    check_code(parameters, code)
    side = amplitude / 4 * front_end(parameters)
    fundamental = first_harmonic(output_transfer(parameters, code), 0.0, side)[0]
    boosted = boosted_level(parameters.charge["a1"], parameters.gate_parasitic["a1"], parameters.track_level[code])
    boost_capacitance = boost_capacitance_at(parameters, "a1", boosted)
    read = read_transfer(frequency, boost_capacitance, parameters.hold_capacitance) * zero_order_hold(frequency)
    return 20 * math.log10(fundamental * read / (amplitude / 2))


def boost_capacitance_at(parameters, side, level):
    curve = parameters.charge[side]
    slope = np.gradient(np.asarray(curve.boost), np.asarray(curve.voltage))
    return float(np.interp(level, curve.voltage, slope)) + parameters.gate_parasitic[side]


def thd_db(parameters, code, amplitude=2e-3):
    """THD of the differential output from the varactors' charge curves, at a code and amplitude.

    The track level is held at the code's level. The channel's OTA output
    common mode, which moves with the square of the signal by as much as the
    common-mode sense lets it, reaches the varactors' track level through
    sf_in and modulates the boost gain at twice the signal frequency. That
    third harmonic is left out, so the channel's THD may be higher than this
    figure, which is not an estimate of it.
    """
    check_code(parameters, code)
    side = amplitude / 4 * front_end(parameters)
    harmonics = first_harmonic(output_transfer(parameters, code), 0.0, side)
    return 10 * math.log10(np.sum(harmonics[1:HARMONICS] ** 2) / harmonics[0] ** 2)


def boost_read_gain_db(parameters, code):
    """Boost, read and sf_out gain alone, from the varactor input to the output, at a code."""
    check_code(parameters, code)
    side = 1e-3
    fundamental = first_harmonic(output_transfer(parameters, code), 0.0, side)[0]
    return 20 * math.log10(fundamental / (2 * side))


def side_boost_db(parameters, side, code):
    """Small-signal boost gain of one varactor side at a code's track level."""
    check_code(parameters, code)
    curve = parameters.charge[side]
    return 20 * math.log10(boost_gain(curve, parameters.gate_parasitic[side], parameters.track_level[code], 1e-3))


def cin_over_cf_db(parameters):
    return 20 * math.log10(parameters.cin / parameters.cf)


def gains_db(parameters, codes=range(16)):
    return {code: channel_gain_db(parameters, code) for code in codes}


def check_code(parameters, code):
    if not 0 <= code < len(parameters.vcm):
        raise ModelError(f"code {code} is outside the ladder's {len(parameters.vcm)} levels")


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def read_gain(parameters, code=8):
    """Gain from the input to the output, which refers the read kT/C to the input.

    It counts sf_out, whose gain is below one, so the read noise comes out
    slightly high.
    """
    return (closed_loop_gain(parameters.cin, parameters.cf, np.max(parameters.ota_gain)) * parameters.sfin_gain
            * 10 ** (boost_read_gain_db(parameters, code) / 20))


def noise_arguments(parameters, code):
    if not parameters.noise_frequency:
        raise ModelError("the parameters hold no noise density")
    return (parameters.noise_frequency, parameters.noise_density, CHOP_FREQUENCY, TRACK_DUTY, parameters.sfin_bandwidth,
            parameters.hold_capacitance, read_gain(parameters, code), parameters.temperature)


def input_noise(parameters, code=8):
    """Input-referred noise over the band: one-phase density, chopped and folded (Eq. 9), plus read kT/C."""
    return fold.estimate(*noise_arguments(parameters, code), BAND)


def noise_density(parameters, frequency, code=8):
    """Input-referred density (V/rtHz) at frequencies below fchop/2, all parts together."""
    parts = fold.output_density(*noise_arguments(parameters, code), frequency)
    return np.sqrt(parts.folded ** 2 + parts.flicker ** 2 + parts.read ** 2)
