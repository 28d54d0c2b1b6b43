# ----------------------------------------------------------------------------
# measure.py   Tone, distortion and average measurements
# ----------------------------------------------------------------------------
"""Measurements on transient records, shared by the testbenches and the trim procedure."""

import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    """A record that cannot give the figure asked of it."""


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_record(path, names=(), least_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the lower-case vector names, with the
    scale under "time" (or "frequency"). Every name in names must be present,
    and an operating point (one row) needs least_rows=1.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 1 + least_rows:
        raise MeasureError(f"{path}: fewer than {least_rows} rows of data")
    header = [name.lower() for name in lines[0]]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header of {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: record holds nan or inf")
    record = dict(zip(header, data.T))
    missing = [name for name in names if name.lower() not in record]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    return record


def _window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start:g} s to {stop:g} s")
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the record ({time[0]:g} s to {time[-1]:g} s)")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")


def resample(time, value, start, stop, points):
    """value on a uniform grid of points samples over [start, stop), by linear interpolation."""
    _window(time, start, stop)
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

def window_average(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the record's own points."""
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.trapezoid(v, t) / (stop - start))


def period_average(time, value, start, period, count=1):
    """Average over count whole periods from start."""
    if count < 1 or period <= 0:
        raise MeasureError("an average needs at least one whole period")
    return window_average(time, value, start, start + count * period)


def window_max(time, value, start, stop):
    """Largest value inside [start, stop], the window's ends interpolated."""
    _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, value)
    return float(max(np.max(value[inside], initial=-np.inf), *ends))


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

def harmonics(time, value, frequency, start, count=1, periods=1, points_per_period=1 << 15):
    """Peak amplitudes and phases of harmonics 1..count, by a DFT over whole periods.

    Returns an array of complex amplitudes: abs() is the peak amplitude, and the
    phase is referred to the start of the window.
    """
    if frequency <= 0 or periods < 1 or count < 1:
        raise MeasureError("a tone needs a positive frequency, whole periods and one harmonic at least")
    stop = start + periods / frequency
    grid, sampled = resample(time, value, start, stop, periods * points_per_period)
    spectrum = np.fft.rfft(sampled) / len(sampled)
    bins = [periods * k for k in range(1, count + 1)]
    if bins[-1] >= len(spectrum):
        raise MeasureError("too few points for the highest harmonic")
    return 2 * spectrum[bins]


def tone_amplitude(time, value, frequency, start, periods=1):
    """Peak amplitude of the fundamental over whole periods."""
    return float(abs(harmonics(time, value, frequency, start, 1, periods)[0]))


def fitted_amplitude(time, value, frequency, start, stop, points=1 << 14):
    """Peak amplitude of a tone of known frequency, by a least-squares fit of offset, sine and cosine.

    The window may be shorter than a period. Half a period or more keeps the
    fit well conditioned.
    """
    if frequency <= 0:
        raise MeasureError("a tone needs a positive frequency")
    if (stop - start) * frequency < 0.5 - 1e-9:
        raise MeasureError(f"a window of {stop - start:g} s is under half a period of {frequency:g} Hz")
    grid, sampled = resample(time, value, start, stop, points)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return float(math.hypot(solution[1], solution[2]))


def fitted_tones(time, value, frequencies, start, stop, ripple_period=None, points=1 << 14):
    """Peak amplitudes of several tones of known frequencies, fitted together with an offset.

    Each tone gets a sine and a cosine in one least-squares fit, so tones
    that do not complete whole periods inside the window are kept apart.
    With ripple_period, the record is first averaged over one such period,
    which removes that ripple and its harmonics but also scales each tone
    by its sinc, so only ratios of records treated alike are exact. The
    window left must hold half a period of the lowest tone.
    """
    frequencies = [float(frequency) for frequency in frequencies]
    if not frequencies or min(frequencies) <= 0:
        raise MeasureError("tones need positive frequencies")
    if len(set(frequencies)) != len(frequencies):
        raise MeasureError("each tone's frequency must differ from the others")
    grid, sampled = resample(time, value, start, stop, points)
    if ripple_period:
        if not 0 < ripple_period < stop - start:
            raise MeasureError(f"a ripple period of {ripple_period:g} s does not fit the window")
        step = grid[1] - grid[0]
        running = np.concatenate(([0.0], np.cumsum((sampled[1:] + sampled[:-1]) / 2) * step))
        keep = grid <= grid[-1] - ripple_period
        sampled = (np.interp(grid[keep] + ripple_period, grid, running) - running[keep]) / ripple_period
        grid = grid[keep]
    # the window's length, not its last sample's time, since the grid stops one step short of stop
    span = stop - start - (ripple_period or 0)
    if span * min(frequencies) < 0.5 - 1e-9:
        raise MeasureError(f"a window of {span:g} s is under half a period of {min(frequencies):g} Hz")
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * grid
        columns += [np.sin(phase), np.cos(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    return np.hypot(solution[1::2], solution[2::2])


def thd_db(time, value, frequency, start, periods=1, count=7):
    """Total harmonic distortion, harmonics 2..count against the fundamental, in dB."""
    tones = np.abs(harmonics(time, value, frequency, start, count, periods))
    if tones[0] <= 0:
        raise MeasureError("no fundamental to refer the distortion to")
    return 20 * math.log10(math.sqrt(float(np.sum(tones[1:] ** 2))) / tones[0])


def gain_db(output, input):
    """20 log10 of a ratio of amplitudes, both positive."""
    if not (output > 0 and input > 0):
        raise MeasureError(f"gain of {output:g} over {input:g} has no decibel value")
    return 20 * math.log10(output / input)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def input_offset(output_zero, output_step, step):
    """Input-referred offset from the output at zero input and at a DC input step.

    The gain is taken from the step, so the offset is output_zero / gain, with
    its sign.
    """
    if step == 0:
        raise MeasureError("a zero input step gives no gain")
    gain = (output_step - output_zero) / step
    if gain == 0:
        raise MeasureError("the output did not move with the input step")
    return output_zero / gain
