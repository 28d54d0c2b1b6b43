# ----------------------------------------------------------------------------
# test_post.py   Tests of the testbench figures from records
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from luzpar import post
from luzpar.measure import MeasureError

STEP = 1e-6


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = ["  ".join(names)] + ["  ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def settle(time, release):
    return np.where(time < release, 1.8, 0.0)


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

def channel_record(folder, gain, release=2.1e-3, ota_dc=0.0):
    time = np.arange(0, 13e-3 + STEP, STEP)
    source = 0.25e-3 * np.sin(2 * np.pi * 100 * time)
    chop = np.sign(np.sin(2 * np.pi * 4000 * time))
    ripple = 2e-3 * chop
    ota = 100 * source * chop
    write(folder / "channel.dat", {
        "time": time, "v(src_p)": 0.9 + source, "v(src_m)": 0.9 - source,
        "v(out_p)": 0.8 + gain * source + ripple, "v(out_m)": 0.8 - gain * source,
        "v(xdut.settle)": settle(time, release), "vdd#branch": np.full_like(time, -3.5e-6),
        "v(xdut.xcore.ota_p)": 0.78 + ota / 2 + ota_dc / 2, "v(xdut.xcore.ota_m)": 0.78 - ota / 2 - ota_dc / 2})


def test_channel_gain_and_current(tmp_path):
    channel_record(tmp_path, 10 ** (48 / 20))
    figures = post.channel(tmp_path)
    assert figures["gain_db"] == pytest.approx(48.0, abs=0.01)
    assert figures["demod_gain_db"] == pytest.approx(8.0, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(3.5)
    assert figures["ota_dc_mv"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("ota_dc", [29e-3, -7e-3])
def test_channel_ota_dc_either_sign(tmp_path, ota_dc):
    channel_record(tmp_path, 251.0, ota_dc=ota_dc)
    assert post.channel(tmp_path)["ota_dc_mv"] == pytest.approx(abs(ota_dc) * 1e3, rel=0.01)


def test_channel_fails_while_settle_is_high(tmp_path):
    channel_record(tmp_path, 251.0, release=5e-3)
    with pytest.raises(MeasureError, match="settle is high"):
        post.channel(tmp_path)


def test_channel_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        post.channel(tmp_path)


# ----------------------------------------------------------------------------
# OTA common mode at twice the signal frequency
# ----------------------------------------------------------------------------

TONE_START = 13.5e-3


def tones_record(folder, second, release=2.1e-3, nan_at=None, names=None):
    time = np.arange(0, 23.5e-3 + STEP, STEP)
    chop = np.sign(np.sin(2 * np.pi * 4000 * time))
    signal = 0.1 * np.sin(2 * np.pi * 100 * time) * chop
    # a 100 Hz and a 4 kHz common mode beside the 200 Hz one, which a
    # correct window and harmonic must leave out
    common = 1.0 + second * np.sin(2 * np.pi * 200 * time + 0.4) + 2e-3 * np.sin(2 * np.pi * 100 * time) + 5e-3 * chop
    ota_p = common + signal / 2
    if nan_at is not None:
        ota_p[int(nan_at / STEP)] = np.nan
    columns = {"time": time, "v(xdut.settle)": settle(time, release),
               "v(xdut.xcore.ota_p)": ota_p, "v(xdut.xcore.ota_m)": common - signal / 2}
    write(folder / "tones.dat", {name: value for name, value in columns.items() if names is None or name in names})


@pytest.mark.parametrize("second", [0.3e-3, 0.6e-3, 10.3e-3])
def test_ota_common_mode_reads_the_200hz_peak(tmp_path, second):
    tones_record(tmp_path, second)
    assert post.ota_common_mode(tmp_path, "tones", TONE_START) == pytest.approx(second * 1e3, rel=0.02)


def test_ota_common_mode_ignores_the_differential_signal(tmp_path):
    tones_record(tmp_path, 0.0)
    assert post.ota_common_mode(tmp_path, "tones", TONE_START) < 0.01


def test_ota_common_mode_without_its_nodes_fails(tmp_path):
    tones_record(tmp_path, 0.3e-3, names=["time", "v(xdut.settle)", "v(xdut.xcore.ota_p)"])
    with pytest.raises(MeasureError, match="missing vectors"):
        post.ota_common_mode(tmp_path, "tones", TONE_START)


def test_ota_common_mode_with_nan_fails(tmp_path):
    tones_record(tmp_path, 0.3e-3, nan_at=15e-3)
    with pytest.raises(MeasureError, match="nan"):
        post.ota_common_mode(tmp_path, "tones", TONE_START)


def test_ota_common_mode_past_the_record_fails(tmp_path):
    tones_record(tmp_path, 0.3e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        post.ota_common_mode(tmp_path, "tones", TONE_START + 1e-3)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def codes_record(folder, gains, first=2e-3, slot=post.SLOT, step=0.5e-3):
    """Output of an ideal channel with the given gain in dB at each slot."""
    time = np.arange(0, first + slot * len(gains) + STEP, STEP)
    output = np.zeros_like(time)
    busy = np.zeros_like(time)
    for index, gain in enumerate(gains):
        start = first + index * slot
        linear = 10 ** (gain / 20)
        plus = start + post.ZERO
        output[(time >= plus) & (time < plus + post.HOLD)] = linear * step / 2
        output[(time >= plus + post.HOLD) & (time < plus + 2 * post.HOLD)] = -linear * step / 2
        busy[(time >= start + 0.1e-3) & (time < start + 0.6e-3)] = 1.8
    busy[time < 2.05e-3] = 1.8
    write(folder / "codes.dat", {"time": time, "v(out_p)": 0.8 + output / 2, "v(out_m)": 0.8 - output / 2, "v(xdut.settle)": busy})


def test_codes_step_and_range_both_orders(tmp_path):
    rising = [44.0 + 0.5 * code for code in range(16)]
    rising[9] += 0.4  # 0.9 dB step into code 9
    codes_record(tmp_path, rising + [44.1])
    figures = post.codes(tmp_path)
    assert figures["trim_step_db"] == pytest.approx(0.9, abs=0.05)
    assert figures["trim_range_db"] == pytest.approx(7.5, abs=0.05)
    assert figures["code0_after_fall_db"] == pytest.approx(0.1, abs=0.05)

    falling = [52.0 - 0.5 * code for code in range(16)]
    falling[3] -= 0.7
    codes_record(tmp_path, falling + [52.0])
    figures = post.codes(tmp_path)
    assert figures["trim_step_db"] == pytest.approx(1.2, abs=0.05)
    assert figures["trim_range_db"] == pytest.approx(7.5, abs=0.05)


def test_codes_short_record_fails(tmp_path):
    codes_record(tmp_path, [44.0 + 0.5 * code for code in range(10)])
    with pytest.raises(MeasureError):
        post.codes(tmp_path)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def test_offset_sign_and_size(tmp_path):
    time = np.arange(0, 4e-3 + STEP, STEP)
    gain, offset = 250.0, -40e-6
    output = gain * (offset + np.where(time > 3.01e-3, 0.5e-3, 0.0))
    write(tmp_path / "offset.dat", {"time": time, "v(out_p)": 0.8 + output / 2, "v(out_m)": 0.8 - output / 2,
                                    "v(xdut.settle)": settle(time, 2.1e-3)})
    assert post.offset(tmp_path)["offset_uv"] == pytest.approx(-40.0, rel=1e-3)


def test_offset_with_settle_in_the_zero_window_fails(tmp_path):
    time = np.arange(0, 4e-3 + STEP, STEP)
    write(tmp_path / "offset.dat", {"time": time, "v(out_p)": 0.8 + 0 * time, "v(out_m)": 0.8 + 0 * time,
                                    "v(xdut.settle)": settle(time, 2.7e-3)})
    with pytest.raises(MeasureError, match="settle"):
        post.offset(tmp_path)


# ----------------------------------------------------------------------------
# Input impedance
# ----------------------------------------------------------------------------

def test_zin_of_a_known_load(tmp_path):
    time = np.arange(0, 13e-3 + STEP, STEP)
    impedance, source = 60e6, 100e3
    drive = 0.5e-3 * np.sin(2 * np.pi * 100 * time)
    pins = drive * impedance / (impedance + 2 * source)
    write(tmp_path / "zin.dat", {"time": time, "v(src_p)": 0.9 + drive / 2, "v(in_p)": 0.9 + pins / 2,
                                 "v(in_m)": 0.9 - pins / 2, "v(xdut.settle)": settle(time, 2.1e-3)})
    assert post.zin(tmp_path)["zin_mohm"] == pytest.approx(60.0, rel=1e-3)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_records(folder, settle_time, release=1.1e-3, stop=12e-3):
    time = np.arange(0, stop + STEP, STEP)
    node = 0.6 + 0.05 * np.exp(-np.maximum(time - release, 0) / (settle_time / math.log(10)))
    write(folder / "startup.dat", {"time": time, "v(rst_n)": np.where(time > release, 1.8, 0.0), "v(node)": node})
    write(folder / "startup_op.dat", {"time": np.array([0.0]), "v(rst_n)": np.array([0.0]), "v(node)": np.array([0.6])})


def test_startup_time_of_a_known_decay(tmp_path):
    # the 50 mV excursion falls to 5 mV one settle_time after release
    startup_records(tmp_path, 3e-3)
    assert post.startup(tmp_path)["settle_ms"] == pytest.approx(3.0, abs=0.26)


def test_startup_never_settled_reads_the_whole_run(tmp_path):
    startup_records(tmp_path, 40e-3)
    assert post.startup(tmp_path)["settle_ms"] == pytest.approx(10.9, abs=0.01)


def test_command_line_fails_on_missing_record(tmp_path, capsys):
    assert post.main(["zin", str(tmp_path)]) == 1
    assert "no such record" in capsys.readouterr().err
