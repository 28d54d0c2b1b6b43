# ----------------------------------------------------------------------------
# test_measure.py   Tests of the transient measurements
# ----------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from luzpar import measure

CASES = pathlib.Path(__file__).parent / "cases"


def tone(amplitude, frequency=100.0, harmonic=0.0, offset=0.0, ripple=0.0, stop=0.0135, step=2e-6):
    """A 100 Hz record on an uneven grid, with an optional third harmonic and 4 kHz ripple."""
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.2, 1.8, int(stop / step)) * step)
    time = np.concatenate(([0.0], time[time < stop]))
    value = (offset + amplitude * np.sin(2 * np.pi * frequency * time)
             + harmonic * np.sin(2 * np.pi * 3 * frequency * time)
             + ripple * np.sign(np.sin(2 * np.pi * 4000 * time)))
    return time, value


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def test_record_reads_names_and_values():
    record = measure.read_record(CASES / "record_ok.dat", ["v(out)", "v(settle)"])
    assert list(record) == ["time", "v(out)", "v(settle)"]
    assert record["v(out)"][2] == 3.0


def test_record_missing_file_fails():
    with pytest.raises(measure.MeasureError, match="no such record"):
        measure.read_record(CASES / "absent.dat")


def test_record_garbled_number_fails():
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_record(CASES / "record_garbled.dat")


def test_record_short_row_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_record(CASES / "record_short_row.dat")


def test_record_missing_vector_fails():
    with pytest.raises(measure.MeasureError, match="missing vectors v\\(in\\)"):
        measure.read_record(CASES / "record_ok.dat", ["v(in)"])


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

def test_window_average_of_a_step():
    record = measure.read_record(CASES / "record_ok.dat")
    # 1 V to 3 V ramp between 1 ms and 2 ms, then 3 V
    assert measure.window_average(record["time"], record["v(out)"], 1e-3, 3e-3) == pytest.approx(2.5)
    assert measure.window_average(record["time"], record["v(out)"], 0.0, 1e-3) == pytest.approx(1.0)


def test_window_outside_record_fails():
    record = measure.read_record(CASES / "record_ok.dat")
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.window_average(record["time"], record["v(out)"], 2e-3, 4e-3)


def test_period_average_removes_ripple():
    time, value = tone(0.0, offset=0.25, ripple=0.1)
    assert measure.period_average(time, value, 1e-3, 250e-6, 4) == pytest.approx(0.25, abs=2e-3)


def test_window_max_sees_the_reset_level():
    record = measure.read_record(CASES / "record_ok.dat")
    assert measure.window_max(record["time"], record["v(settle)"], 0.0, 1e-3) == pytest.approx(1.8)
    assert measure.window_max(record["time"], record["v(settle)"], 1.5e-3, 3e-3) == 0.0


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

def test_tone_amplitude_of_a_known_sine():
    time, value = tone(0.125, offset=0.9, ripple=0.01)
    assert measure.tone_amplitude(time, value, 100.0, 3e-3) == pytest.approx(0.125, rel=2e-3)


def test_tone_amplitude_is_not_doubled_or_halved():
    time, value = tone(0.5)
    amplitude = measure.tone_amplitude(time, value, 100.0, 2e-3)
    assert 0.49 < amplitude < 0.51


def test_thd_of_a_known_third_harmonic():
    time, value = tone(1.0, harmonic=0.02)
    assert measure.thd_db(time, value, 100.0, 2e-3) == pytest.approx(20 * math.log10(0.02), abs=0.1)


def test_thd_of_a_clean_sine_is_low():
    time, value = tone(1.0)
    assert measure.thd_db(time, value, 100.0, 2e-3) < -60


def test_gain_db_order_and_sign():
    assert measure.gain_db(251.2, 1.0) == pytest.approx(48.0, abs=0.01)
    assert measure.gain_db(1.0, 251.2) == pytest.approx(-48.0, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(0.0, 1.0)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def test_input_offset_sign_and_size():
    # gain 250, offset +40 uV at the input gives 10 mV at zero input
    assert measure.input_offset(0.010, 0.010 + 250 * 0.5e-3, 0.5e-3) == pytest.approx(40e-6)
    assert measure.input_offset(-0.010, -0.010 + 250 * 0.5e-3, 0.5e-3) == pytest.approx(-40e-6)


def test_input_offset_without_gain_fails():
    with pytest.raises(measure.MeasureError):
        measure.input_offset(0.01, 0.01, 0.5e-3)


def test_fitted_amplitude_over_part_of_a_period():
    time = np.linspace(0.0, 20e-3, 20001)
    value = 0.3 + 0.05 * np.sin(2 * math.pi * 100 * time + 0.7)
    assert measure.fitted_amplitude(time, value, 100.0, 2.5e-3, 8.5e-3) == pytest.approx(0.05, rel=1e-4)
    assert measure.fitted_amplitude(time, 2 * value, 100.0, 2.5e-3, 8.5e-3) == pytest.approx(0.1, rel=1e-4)


def test_fitted_amplitude_needs_half_a_period_inside_the_record():
    time = np.linspace(0.0, 10e-3, 1001)
    value = np.sin(2 * math.pi * 100 * time)
    with pytest.raises(measure.MeasureError, match="half a period"):
        measure.fitted_amplitude(time, value, 100.0, 2e-3, 6e-3)
    with pytest.raises(measure.MeasureError):
        measure.fitted_amplitude(time, value, 100.0, 6e-3, 12e-3)


def test_fitted_tones_keep_close_tones_apart():
    time = np.linspace(0.0, 16e-3, 16001)
    value = 0.8 + 2e-3 * np.sin(2 * math.pi * 50 * time + 0.3) + 5e-4 * np.sin(2 * math.pi * 100 * time - 1.1)
    value += 0.12 * np.sin(2 * math.pi * 250 * time + 2.0)
    amplitudes = measure.fitted_tones(time, value, [50.0, 100.0, 250.0], 2.5e-3, 14.5e-3)
    assert amplitudes == pytest.approx([2e-3, 5e-4, 0.12], rel=1e-3)
    swapped = measure.fitted_tones(time, value, [250.0, 50.0, 100.0], 2.5e-3, 14.5e-3)
    assert swapped == pytest.approx([0.12, 2e-3, 5e-4], rel=1e-3)


def test_fitted_tones_average_out_the_chopping_ripple():
    time, value = tone(2e-3, frequency=50.0, ripple=3e-3, stop=16e-3)
    value = value + 5e-4 * np.sin(2 * math.pi * 100 * time)
    amplitudes = measure.fitted_tones(time, value, [50.0, 100.0], 2.5e-3, 14.5e-3, ripple_period=250e-6)
    sinc = np.sinc(np.array([50.0, 100.0]) * 250e-6)
    assert amplitudes == pytest.approx(np.array([2e-3, 5e-4]) * sinc, rel=0.03)


def test_fitted_tones_refuse_a_short_window_or_repeated_tone():
    time = np.linspace(0.0, 16e-3, 1601)
    value = np.sin(2 * math.pi * 50 * time)
    with pytest.raises(measure.MeasureError, match="half a period"):
        measure.fitted_tones(time, value, [50.0, 100.0], 2.5e-3, 10e-3)
    with pytest.raises(measure.MeasureError, match="differ"):
        measure.fitted_tones(time, value, [50.0, 50.0], 2.5e-3, 14.5e-3)
    with pytest.raises(measure.MeasureError, match="ripple period"):
        measure.fitted_tones(time, value, [50.0], 2.5e-3, 14.5e-3, ripple_period=20e-3)
    with pytest.raises(measure.MeasureError):
        measure.fitted_tones(time, value, [50.0], 2.5e-3, 20e-3)
