# ----------------------------------------------------------------------------
# test_model.py   Tests of the channel model and its block-run reader
# ----------------------------------------------------------------------------
import dataclasses
import json
import math
import pathlib

import numpy as np
import pytest

from luzpar import blocks, fold, model

CASES = pathlib.Path(__file__).parent / "cases"
COX = 8e-12
CB = 2e-12


def linear_curve(cox=COX, cb=CB, step=0.3e-12):
    """Tracking charge (Cox + Cb) v and boosted charge Cb v less a fixed step."""
    voltage = np.linspace(0.0, 1.8, 61)
    return blocks.ChargeCurve(list(voltage), list((cox + cb) * voltage), list(cb * voltage - step))


def parameters(curve=None, parasitic=0.0, **changes):
    curve = curve or linear_curve()
    frequency = np.geomspace(10.0, 1e6, 101)
    values = dict(
        corner="tt", temperature=27.0, vdd=1.8, cin=10e-12, cf=0.1e-12,
        gate_parasitic={side: parasitic for side in blocks.SIDES},
        charge={side: curve for side in blocks.SIDES},
        vcm=list(np.linspace(0.3, 0.7, 16)), track_level=list(np.linspace(0.3, 0.7, 16)),
        loop_frequency=list(frequency), ota_gain=list(1e4 / np.sqrt(1 + (frequency / 1e3) ** 2)),
        sfin_gain=1.0, sfin_bandwidth=25e3,
        sfout_input=[0.0, 1.8, 3.6], sfout_output=[0.0, 1.8, 3.6], hold_capacitance=0.1e-12)
    values.update(changes)
    return blocks.Parameters(**values)


# ----------------------------------------------------------------------------
# Varactor and gate parasitic
# ----------------------------------------------------------------------------

def test_linear_curve_gives_one_plus_cox_over_cb():
    gain = model.boost_gain(linear_curve(), 0.0, 0.5, 25e-3)
    assert gain == pytest.approx(1 + COX / CB, rel=1e-9)


def test_boosted_level_by_hand():
    level = model.boosted_level(linear_curve(), 0.0, 0.5)
    assert level == pytest.approx(((COX + CB) * 0.5 + 0.3e-12) / CB, rel=1e-9)


def test_parasitic_lowers_the_gain_by_its_ratio():
    parasitic = 1.5e-12
    plain = model.boost_gain(linear_curve(), 0.0, 0.5, 25e-3)
    shared = model.boost_gain(linear_curve(), parasitic, 0.5, 25e-3)
    expected = (COX + CB + parasitic) / (CB + parasitic)
    assert shared == pytest.approx(expected, rel=1e-9)
    assert shared / plain == pytest.approx(expected / (1 + COX / CB), rel=1e-9)
    assert model.shared_gain(COX + CB, CB, parasitic) == pytest.approx(expected)


def test_linear_curve_has_no_distortion():
    assert model.thd_db(parameters(), 8) < -150


def test_cubic_charge_gives_third_harmonic_by_hand():
    # out_p - out_m = (2 Cox s + k ((v + s)^3 - (v - s)^3)) / Cb with s = a sin
    cubic = 2e-12
    voltage = np.linspace(0.0, 1.8, 721)
    bent = blocks.ChargeCurve(list(voltage), list(COX * voltage + cubic * voltage ** 3), list(CB * voltage))
    part = parameters(bent)
    level = part.track_level[8]
    side = 2e-3 / 4 * model.front_end(part)
    fundamental = 2 * COX * side + cubic * (6 * level ** 2 * side + 1.5 * side ** 3)
    third = cubic * side ** 3 / 2
    assert model.thd_db(part, 8) == pytest.approx(20 * math.log10(third / fundamental), abs=0.1)


def test_boost_that_does_not_rise_fails():
    voltage = np.linspace(0.0, 1.8, 61)
    flat = blocks.ChargeCurve(list(voltage), list(COX * voltage), list(np.zeros_like(voltage)))
    with pytest.raises(model.ModelError):
        model.boosted_level(flat, 0.0, 0.5)


# ----------------------------------------------------------------------------
# Loop, followers and read-out
# ----------------------------------------------------------------------------

def test_closed_loop_by_hand():
    # loop gain 1e4 x 0.1 / 10.1 = 99.0, so the gain is 100 x 99.0 / 100.0
    loop = 1e4 * 0.1 / 10.1
    assert model.closed_loop_gain(10e-12, 0.1e-12, 1e4) == pytest.approx(100 * loop / (1 + loop))
    assert model.closed_loop_gain(10e-12, 0.1e-12, 1e12) == pytest.approx(100, rel=1e-9)


def test_settling_of_one_pole():
    assert model.settled(62.5e-6, 10e3) == pytest.approx(1 - 2 * math.exp(-2 * math.pi * 10e3 * 62.5e-6))


def test_read_share_passes_dc_and_lags_fast_signals():
    assert model.read_transfer(0.0, 3e-12, 0.1e-12) == pytest.approx(1.0)
    assert model.read_transfer(4e3, 0.1e-12, 0.1e-12) < 0.9


def test_channel_gain_of_the_linear_part_by_hand():
    # Cin/Cf 100 in a loop gain of 99.0, unit followers, boost of 5, read share ~1 at 100 Hz
    loop = 1e4 * 0.1 / 10.1
    front = 100 * loop / (1 + loop) * model.settled(model.TRACK_TIME, model.unity_frequency(
        np.geomspace(10.0, 1e6, 101), model.loop_gain(10e-12, 0.1e-12, 1e4 / np.sqrt(1 + (np.geomspace(10.0, 1e6, 101) / 1e3) ** 2))), 25e3)
    read = model.read_transfer(100.0, CB, 0.1e-12) * math.sin(math.pi * 100 / 8e3) / (math.pi * 100 / 8e3)
    expected = 20 * math.log10(front * 5 * read)
    assert model.channel_gain_db(parameters(), 8) == pytest.approx(expected, abs=1e-4)


def test_code_outside_the_ladder_fails():
    with pytest.raises(model.ModelError):
        model.channel_gain_db(parameters(), 16)


# ----------------------------------------------------------------------------
# Noise folding
# ----------------------------------------------------------------------------

def test_white_input_folds_as_eq_9():
    frequency = np.geomspace(1.0, 1e6, 400)
    white = 30e-9
    result = model.input_noise(parameters(noise_frequency=list(frequency), noise_density=list(np.full_like(frequency, white))))
    factor = fold.track_hold_factor(np.linspace(0.5, 150, 400), 0.25, math.pi / 2 * 25e3, 4e3)
    white_power = np.trapezoid(factor * white ** 2, np.linspace(0.5, 150, 400))
    assert result.folds == 10
    assert result.total_uvrms ** 2 - result.read_uvrms ** 2 == pytest.approx(white_power * 1e12, rel=0.01)


def test_missing_noise_density_fails():
    with pytest.raises(model.ModelError):
        model.input_noise(parameters())


# ----------------------------------------------------------------------------
# Block-run records
# ----------------------------------------------------------------------------

def test_record_round_trip(tmp_path):
    saved = parameters()
    saved.save(tmp_path / "parameters.json")
    loaded = blocks.load(tmp_path / "parameters.json")
    assert loaded.charge["a1"].track == saved.charge["a1"].track
    assert model.channel_gain_db(loaded, 8) == pytest.approx(model.channel_gain_db(saved, 8))


def test_missing_record_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="no block-run record"):
        blocks.load(tmp_path / "parameters.json")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "cin": ')
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.load(path)


def test_record_with_a_short_ladder_fails(tmp_path):
    data = dataclasses.asdict(parameters())
    data["track_level"] = data["track_level"][:15]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(blocks.BlockError, match="ladder"):
        blocks.load(path)


def test_record_with_a_missing_side_fails(tmp_path):
    data = dataclasses.asdict(parameters())
    del data["charge"]["b2"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(blocks.BlockError, match="sides"):
        blocks.load(path)


def test_printed_value_must_be_there_once():
    assert blocks.printed("cin = 1.06e-11\n", "cin") == pytest.approx(1.06e-11)
    for log in ("", "cin = 1e-11\ncin = 2e-11\n", "cin = nan\n", "cin = ten\n"):
        with pytest.raises(blocks.BlockError):
            blocks.printed(log, "cin")


def test_gate_loads_from_the_extracted_core():
    wiring, mims = blocks.gate_loads(blocks.core_netlist(CASES / "core_extract.spice"))
    assert wiring["a1"] == pytest.approx(2.5e-15)
    assert wiring["a2"] == pytest.approx(12e-15)
    assert wiring["b1"] == pytest.approx(1.5e-15)
    assert mims["a1"] == [(26.0, 26.0)]
    assert mims["b2"] == [(10.0, 20.0)]
    assert blocks.wiring_on(blocks.core_netlist(CASES / "core_extract.spice"), "out_p") == pytest.approx(50e-15)


def test_garbled_extracted_core_fails():
    with pytest.raises(blocks.BlockError, match="unreadable capacitor"):
        blocks.gate_loads(blocks.core_netlist(CASES / "core_extract_garbled.spice"))


def test_netlist_without_the_core_fails():
    with pytest.raises(blocks.BlockError, match="no demod_core"):
        blocks.core_netlist(CASES / "netlist_tiny.spice")
