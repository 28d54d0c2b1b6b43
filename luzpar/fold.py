# ----------------------------------------------------------------------------
# fold.py   Chopping and track-and-hold noise folding
# ----------------------------------------------------------------------------
"""Input-referred noise of the chopped channel, estimated from a one-phase .noise run.

ngspice has no periodic noise analysis, so the channel's noise is estimated:
the one-phase density is split into its white floor and its flicker part, the
flicker part is moved by the chopper, the white part is folded by the
track-and-hold transfer of the varactors, and the kT/C left on each hold node
by its read switch is added. The folding follows Eq. 9 of "A Discrete-Time MOS
Parametric Amplifier-Based Chopped Signal Demodulator", Section III-B.
"""

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    """A spectrum or a parameter that gives no estimate."""


# ----------------------------------------------------------------------------
# Transfers
# ----------------------------------------------------------------------------

def track_hold_factor(frequency, duty, noise_bandwidth, chop_frequency):
    """Ratio of output to input noise density of the track-and-hold (Eq. 9), below fchop/2.

    duty is the track phase's share of the chopping period and noise_bandwidth
    the white noise bandwidth at the varactor input.
    """
    if not 0 < duty < 1:
        raise NoiseError(f"duty cycle {duty} is not between 0 and 1")
    if noise_bandwidth <= 0 or chop_frequency <= 0:
        raise NoiseError("bandwidth and chopping frequency must be positive")
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency < 0) or np.any(frequency >= chop_frequency / 2):
        raise NoiseError("Eq. 9 holds only from 0 to half the chopping frequency")
    folds = max(int(round(noise_bandwidth / chop_frequency)), 0)
    aliased = duty ** 2 * (1 + 2 * sum(np.sinc(n * duty) ** 2 for n in range(1, folds + 1)))
    held = (1 - duty) ** 2 * (1 + 2 * folds) * np.sinc((1 - duty) * frequency / chop_frequency) ** 2
    return aliased + held


def chopped(frequency, density, chop_frequency, at, harmonics=9):
    """Density (V/rtHz) at the frequencies at after a square-wave chopper and demodulator.

    Each odd harmonic k moves the spectrum by k fchop with power weight 4/(pi k)^2
    on each side band. The record must reach harmonics fchop above the band.
    """
    frequency, density = _spectrum(frequency, density)
    at = np.asarray(at, dtype=float)
    if frequency[-1] < harmonics * chop_frequency + at.max():
        raise NoiseError("the spectrum stops below the highest chopper harmonic")
    power = np.zeros_like(at)
    for k in range(1, harmonics + 1, 2):
        for shifted in (np.abs(at - k * chop_frequency), at + k * chop_frequency):
            power += 4 / (math.pi * k) ** 2 * _power_at(frequency, density, shifted)
    return np.sqrt(power)


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 4:
        raise NoiseError("the spectrum needs matching frequency and density vectors of four points at least")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise NoiseError("the spectrum has a non-positive frequency, a bad density or an unsorted frequency")
    return frequency, density


def _power_at(frequency, density, at):
    """Power density at the points at, interpolated on log scales and held flat below the first point."""
    at = np.maximum(at, frequency[0])
    logs = np.interp(np.log(at), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2))
    return np.exp(logs)


# ----------------------------------------------------------------------------
# Read-out kT/C
# ----------------------------------------------------------------------------

def read_ktc_density(temperature, capacitance, chop_frequency, gain):
    """Input-referred density (V/rtHz) of the kT/C that the read switches leave on both hold nodes.

    Each hold node is refreshed twice in a chopping period and holds the sample
    for half a period, which gives 2 kT/C T_hold of one-sided density at low
    frequency. The two sides add as power, and gain refers the result to the input.
    """
    if capacitance <= 0 or gain <= 0 or chop_frequency <= 0:
        raise NoiseError("capacitance, gain and chopping frequency must be positive")
    variance = BOLTZMANN * (temperature + 273.15) / capacitance
    hold = 1 / (2 * chop_frequency)
    return math.sqrt(2 * (2 * variance * hold)) / gain


def resistor_noise(temperature, resistance, band):
    """RMS noise of a resistance over a band, in volts."""
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance * (band[1] - band[0]))


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Estimate:
    total_uvrms: float
    white_nv: float
    folded_nv: float
    flicker_uvrms: float
    read_uvrms: float
    fold_factor: float
    folds: int


def estimate(frequency, density, chop_frequency, duty, bandwidth_3db, hold_capacitance, read_gain,
             temperature, band=(0.5, 150.0), white_span=(2.0, 4.0)):
    """Input-referred noise over band from a one-phase input-referred density.

    The white floor is the median density from white_span[0] to white_span[1]
    times the chopping frequency. bandwidth_3db is the -3 dB bandwidth at the
    varactor input, whose noise bandwidth is pi/2 of it for one pole.
    """
    if not 0 < band[0] < band[1] < chop_frequency / 2:
        raise NoiseError(f"band {band} must lie below half the chopping frequency")
    grid = np.linspace(band[0], band[1], 400)
    parts = output_density(frequency, density, chop_frequency, duty, bandwidth_3db, hold_capacitance, read_gain,
                           temperature, grid, white_span)
    total = np.trapezoid(parts.folded ** 2 + parts.flicker ** 2 + parts.read ** 2, grid)
    return Estimate(
        total_uvrms=math.sqrt(total) * 1e6,
        white_nv=parts.white * 1e9,
        folded_nv=float(parts.folded[0]) * 1e9,
        flicker_uvrms=math.sqrt(np.trapezoid(parts.flicker ** 2, grid)) * 1e6,
        read_uvrms=float(parts.read[0]) * math.sqrt(band[1] - band[0]) * 1e6,
        fold_factor=float((parts.folded[0] / parts.white) ** 2),
        folds=int(round(math.pi / 2 * bandwidth_3db / chop_frequency)),
    )


@dataclasses.dataclass
class Density:
    white: float               # V/rtHz, one-phase white floor
    folded: np.ndarray         # V/rtHz on the grid, white floor after Eq. 9
    flicker: np.ndarray        # V/rtHz on the grid, flicker part after the chopper
    read: np.ndarray           # V/rtHz on the grid, read kT/C


def output_density(frequency, density, chop_frequency, duty, bandwidth_3db, hold_capacitance, read_gain,
                   temperature, grid, white_span=(2.0, 4.0)):
    """Input-referred density of each part on grid (below fchop/2), from a one-phase density."""
    frequency, density = _spectrum(frequency, density)
    if bandwidth_3db <= 0:
        raise NoiseError("the varactor input bandwidth must be positive")
    span = (frequency >= white_span[0] * chop_frequency) & (frequency <= white_span[1] * chop_frequency)
    if span.sum() < 3:
        raise NoiseError("too few points in the white span of the spectrum")
    white = float(np.median(density[span]))
    grid = np.asarray(grid, dtype=float)

    flicker = np.sqrt(np.maximum(density ** 2 - white ** 2, 0.0))
    factor = track_hold_factor(grid, duty, math.pi / 2 * bandwidth_3db, chop_frequency)
    read = read_ktc_density(temperature, hold_capacitance, chop_frequency, read_gain)
    return Density(white, np.sqrt(factor) * white, chopped(frequency, flicker, chop_frequency, grid),
                   np.full_like(grid, read))
