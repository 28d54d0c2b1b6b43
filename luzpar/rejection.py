# ----------------------------------------------------------------------------
# rejection.py   Common-mode and supply rejection from an inverted pair
# ----------------------------------------------------------------------------
"""Figures of the rejection bench from its two stimulus pairs and its gain run.

The second run of each pair carries its stimulus in opposite phase to the
first. Half their difference keeps only the odd-order response, so the
output's drift and the even-order products cancel. The common mode and the
ripple each have a pair of their own, because a fit over a fraction of a
50 Hz period cannot keep a few uV at 100 Hz apart from the 50 Hz response.
"""

import math

import numpy as np

from luzpar import measure, post
from luzpar.measure import MeasureError

COMMON_TONE = 50.0
SUPPLY_TONE = 100.0
COMMON = "v(cm)"
SUPPLY = "v(supply)"
OUT_P, OUT_M = "v(out_p)", "v(out_m)"
OTA_P, OTA_M = "v(xdut.xcore.ota_p)", "v(xdut.xcore.ota_m)"
SETTLE = "v(xdut.settle)"
COMMON_NAMES = [COMMON, OUT_P, OUT_M, OTA_P, OTA_M, SETTLE]
RIPPLE_NAMES = [SUPPLY, OUT_P, OUT_M, SETTLE]
REFERENCE_CM = 50e-3       # peak common mode of 100 mVpp

# a pair passes when its half sum holds below 1% and its half difference
# within 2% of each stimulus
LEFT_OVER = 0.01
MATCH = 0.02
GRID_STEP = 0.25e-6


# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------

class Pair:
    """Half difference and half sum of two records on one uniform time grid."""

    def __init__(self, first, second, names):
        for record in (first, second):
            missing = [name for name in names if name not in record]
            if missing:
                raise MeasureError(f"pair record lacks {', '.join(missing)}")
        start = max(first["time"][0], second["time"][0])
        stop = min(first["time"][-1], second["time"][-1])
        if not stop > start:
            raise MeasureError("the two runs of the pair share no time")
        self.first, self.second = first, second
        self.time = np.linspace(start, stop, int(round((stop - start) / GRID_STEP)) + 1)

    def _both(self, value):
        return (np.interp(self.time, self.first["time"], value(self.first)),
                np.interp(self.time, self.second["time"], value(self.second)))

    def half_difference(self, value):
        first, second = self._both(value)
        return (first - second) / 2

    def half_sum(self, value):
        first, second = self._both(value)
        return (first + second) / 2

    def released(self, start, stop):
        for record in (self.first, self.second):
            post.released(record, start - post.CHOP_PERIOD, stop)


def chopping_average(time, value):
    """Average of value over the chopping period that ends at each time, from one period after the start."""
    running = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))))
    keep = time >= time[0] + post.CHOP_PERIOD
    earlier = np.interp(time[keep] - post.CHOP_PERIOD, time, running)
    return time[keep], (running[keep] - earlier) / post.CHOP_PERIOD


def fit(time, value, frequencies, start, stop):
    """Tone amplitudes over start to stop after the average over whole chopping periods.

    Each averaged sample covers the chopping period that ends at its time,
    so the fit reads the record from one period before start. A window that
    starts 4.5 ms into a 14.5 ms run then keeps half a 50 Hz period.
    """
    averaged_time, averaged = chopping_average(time, value)
    return measure.fitted_tones(averaged_time, averaged, frequencies, start, stop)


def stimulus(pair, name, frequency, start, stop, value=None):
    """Amplitude of one stimulus in the pair, after checking that the second run inverts it.

    Each run must carry the tone alone at the same amplitude, their half sum
    must hold almost none of it and their half difference all of it. The
    stimulus is the vector name, or value(record) where value is given.
    """
    value = value or (lambda record: record[name])
    alone = [fit(record["time"], value(record), [frequency], start, stop)[0] for record in (pair.first, pair.second)]
    if min(alone) <= 0 or abs(alone[0] - alone[1]) > MATCH * max(alone):
        raise MeasureError(f"{name} at {frequency:g} Hz differs between the runs ({alone[0]:.4g} V and {alone[1]:.4g} V)")
    difference = fit(pair.time, pair.half_difference(value), [frequency], start, stop)[0]
    left = fit(pair.time, pair.half_sum(value), [frequency], start, stop)[0]
    if left > LEFT_OVER * alone[0] or abs(difference - alone[0]) > MATCH * alone[0]:
        raise MeasureError(f"{name} at {frequency:g} Hz is not inverted in the second run "
                           f"(half sum {left:.4g} V, half difference {difference:.4g} V, one run {alone[0]:.4g} V)")
    return difference


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def differential_output(pair):
    return pair.half_difference(lambda record: record[OUT_P] - record[OUT_M])


def cmrr(pair, gain_db, start, stop):
    """CMRR against gain_db, from the common-mode pair's half difference at 50 Hz over start to stop."""
    pair.released(start, stop)
    common = stimulus(pair, COMMON, COMMON_TONE, start, stop)
    output = fit(pair.time, differential_output(pair), [COMMON_TONE], start, stop)[0]
    return {"cmrr_db": gain_db - measure.gain_db(output, common), "common_out_uv": output * 1e6}


def psrr(pair, gain_db, start, stop):
    """PSRR against gain_db, from the ripple pair's half difference at 100 Hz over start to stop."""
    pair.released(start, stop)
    ripple = stimulus(pair, SUPPLY, SUPPLY_TONE, start, stop)
    output = fit(pair.time, differential_output(pair), [SUPPLY_TONE], start, stop)[0]
    return {"psrr_db": gain_db - measure.gain_db(output, ripple), "supply_out_uv": output * 1e6}


def ota_common_mode(pair, start, stop):
    """50 Hz on the mean of the OTA outputs in the half difference, in mV for 100 mVpp of input common mode."""
    pair.released(start, stop)
    common = stimulus(pair, COMMON, COMMON_TONE, start, stop)
    mean = pair.half_difference(lambda record: (record[OTA_P] + record[OTA_M]) / 2)
    ota = fit(pair.time, mean, [COMMON_TONE], start, stop)[0]
    return ota * REFERENCE_CM / common * 1e3


def window_shift(early, late):
    """Largest change of cmrr or psrr when the window starts later, in dB."""
    shift = max(abs(late[name] - early[name]) for name in ("cmrr_db", "psrr_db"))
    if not math.isfinite(shift):
        raise MeasureError("a rejection figure is not finite")
    return shift


# ----------------------------------------------------------------------------
# Gain modulation
# ----------------------------------------------------------------------------

TEST_TONE = 100.0
MODULATION_NAMES = [COMMON, "v(src_p)", "v(src_m)", OUT_P, OUT_M, SETTLE]


def sidebands(pair, start, stop):
    """Sidebands of the differential tone at the common-mode frequency, in dB against the tone.

    The second run inverts the tone and keeps the common mode, so the half
    difference holds the tone and its products with the common mode, while
    the common mode's own path to the output cancels.
    """
    pair.released(start, stop)
    stimulus(pair, "v(src_p) - v(src_m)", TEST_TONE, start, stop,
             value=lambda record: record["v(src_p)"] - record["v(src_m)"])
    common = [fit(record["time"], record[COMMON], [COMMON_TONE], start, stop)[0] for record in (pair.first, pair.second)]
    left = fit(pair.time, pair.half_difference(lambda record: record[COMMON]), [COMMON_TONE], start, stop)[0]
    if min(common) <= 0 or abs(common[0] - common[1]) > MATCH * max(common) or left > LEFT_OVER * common[0]:
        raise MeasureError(f"{COMMON} at {COMMON_TONE:g} Hz is not the same in both runs "
                           f"({common[0]:.4g} V and {common[1]:.4g} V, half difference {left:.4g} V)")
    output = pair.half_difference(lambda record: record[OUT_P] - record[OUT_M])
    lower, tone, upper = fit(pair.time, output, [TEST_TONE - COMMON_TONE, TEST_TONE, TEST_TONE + COMMON_TONE], start, stop)
    return {
        "common_mvpp": 2 * common[0] * 1e3,
        "tone_out_mv": tone * 1e3,
        "sideband_lower_db": measure.gain_db(lower, tone),
        "sideband_upper_db": measure.gain_db(upper, tone),
    }
