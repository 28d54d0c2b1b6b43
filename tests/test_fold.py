# ----------------------------------------------------------------------------
# test_fold.py   Tests of the noise folding estimate
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from luzpar import fold


def spectrum(white=25e-9, corner=0.0):
    frequency = np.logspace(-1, 6, 701)
    return frequency, white * np.sqrt(1 + corner / frequency)


def test_factor_by_hand():
    # d = 0.25, h = 8: d^2 (1 + 2 * 1.4006) + 0.75^2 * 17 at f = 0
    assert fold.track_hold_factor(0.0, 0.25, 8 * 4000, 4000) == pytest.approx(9.8003, rel=1e-3)


def test_factor_grows_with_bandwidth_and_falls_with_duty():
    narrow = fold.track_hold_factor(0.0, 0.25, 16e3, 4e3)
    wide = fold.track_hold_factor(0.0, 0.25, 32e3, 4e3)
    assert wide > narrow
    assert fold.track_hold_factor(0.0, 0.5, 32e3, 4e3) < wide


def test_factor_outside_its_range_fails():
    with pytest.raises(fold.NoiseError):
        fold.track_hold_factor(3000.0, 0.25, 32e3, 4e3)
    with pytest.raises(fold.NoiseError):
        fold.track_hold_factor(0.0, 1.5, 32e3, 4e3)


def test_chopper_keeps_white_noise_white():
    frequency, density = spectrum()
    assert fold.chopped(frequency, density, 4e3, [10.0], harmonics=249)[0] == pytest.approx(25e-9, rel=2e-3)


def test_chopper_moves_flicker_out_of_band():
    frequency, density = spectrum(white=1e-12, corner=1e6)
    flicker = np.sqrt(np.maximum(density ** 2 - 1e-24, 0))
    before = float(np.interp(10.0, frequency, flicker))
    after = fold.chopped(frequency, flicker, 4e3, [10.0])[0]
    assert after < before / 10


def test_white_estimate_by_hand():
    frequency, density = spectrum()
    result = fold.estimate(frequency, density, 4e3, 0.25, 20e3, 1e-12, 1e6, 27.0)
    factor = fold.track_hold_factor(0.0, 0.25, math.pi / 2 * 20e3, 4e3)
    assert result.white_nv == pytest.approx(25.0, rel=1e-3)
    assert result.folds == 8
    # folded white noise over 149.5 Hz, with a factor nearly flat in band
    assert result.total_uvrms == pytest.approx(25e-3 * math.sqrt(factor * 149.5), rel=0.01)


def test_read_ktc_by_hand():
    # kT/C on 100 fF at 27 C, held 125 us, both sides, referred by a gain of 100
    density = fold.read_ktc_density(27.0, 100e-15, 4e3, 100.0)
    variance = 1.380649e-23 * 300.15 / 100e-15
    assert density == pytest.approx(math.sqrt(4 * variance * 125e-6) / 100)


def test_resistor_noise_of_the_sources():
    assert fold.resistor_noise(27.0, 200e3, (0.5, 150.0)) == pytest.approx(0.70e-6, rel=0.02)


def test_bad_spectrum_fails():
    frequency, density = spectrum()
    density[5] = float("nan")
    with pytest.raises(fold.NoiseError):
        fold.estimate(frequency, density, 4e3, 0.25, 20e3, 1e-12, 1e6, 27.0)
    with pytest.raises(fold.NoiseError):
        fold.estimate(frequency[:3], density[:3], 4e3, 0.25, 20e3, 1e-12, 1e6, 27.0)
