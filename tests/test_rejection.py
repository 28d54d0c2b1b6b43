# ----------------------------------------------------------------------------
# test_rejection.py   Tests of the rejection pair and its bench
# ----------------------------------------------------------------------------
import math
import sys

import numpy as np
import pytest

from luzpar import bench_rejection, rejection, simulate
from luzpar.measure import MeasureError

STEP = 1e-6
GAIN_DB = 48.0
CMRR_DB = 86.0
PSRR_DB = 78.0
OTA_CM = 9.5e-3


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = ["  ".join(names)] + ["  ".join(f"{value:.12e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def common_run(sign, release=2.1e-3, common=0.05):
    """One run of the common-mode pair with a drift, even-order products and a known odd-order response."""
    time = np.arange(0, bench_rejection.COMMON_STOP + STEP / 2, STEP)
    phase = 2 * math.pi * 50 * time + math.radians(127)
    cm = sign * common * np.sin(phase)
    odd = 10 ** ((GAIN_DB - CMRR_DB) / 20) * common * np.sin(phase + 0.4)
    even = 3.0 * cm ** 2 + 0.4 * cm ** 4
    drift = 4e-3 * time / 14.5e-3 + 2e-3 * np.exp(-time / 2.4e-3)
    chop = 2e-3 * np.sign(np.sin(2 * math.pi * 4000 * time))
    out = sign * odd + even + drift + chop
    ota = sign * OTA_CM * np.sin(phase - 0.2) + 0.5 * cm ** 2 + 1e-3 * time / 14.5e-3
    return {
        "time": time, "v(cm)": 0.9 + cm, "v(imb_p)": 0.9 + cm,
        "v(out_p)": 0.8 + out / 2 + chop, "v(out_m)": 0.8 - out / 2 + chop,
        "v(xdut.xcore.ota_p)": 1.0 + ota + chop, "v(xdut.xcore.ota_m)": 1.0 + ota - chop,
        "v(xdut.settle)": np.where(time < release, 1.8, 0.0),
    }


def ripple_run(sign, release=2.1e-3, ripple=5e-3):
    """One run of the ripple pair with a drift, even-order products and a known odd-order response."""
    time = np.arange(0, bench_rejection.RIPPLE_STOP + STEP / 2, STEP)
    supply = sign * ripple * np.sin(2 * math.pi * 100 * time)
    odd = 10 ** ((GAIN_DB - PSRR_DB) / 20) * ripple * np.sin(2 * math.pi * 100 * time - 0.9)
    even = 2.0 * supply ** 2 + 50.0 * supply ** 2 * np.exp(-time / 3e-3)
    drift = -3e-3 * time / 12.5e-3 + 2e-3 * np.exp(-time / 2.4e-3)
    chop = 2e-3 * np.sign(np.sin(2 * math.pi * 4000 * time))
    out = sign * odd + even + drift + chop
    return {
        "time": time, "v(supply)": 1.8 + supply,
        "v(out_p)": 0.8 + out / 2 + chop, "v(out_m)": 0.8 - out / 2 + chop,
        "v(xdut.settle)": np.where(time < release, 1.8, 0.0),
    }


def common_pair(**second):
    return rejection.Pair(common_run(1), common_run(-1, **second), rejection.COMMON_NAMES)


def ripple_pair(**second):
    return rejection.Pair(ripple_run(1), ripple_run(-1, **second), rejection.RIPPLE_NAMES)


def gain_run(gain_db=GAIN_DB):
    time = np.arange(0, 3.75e-3 + STEP / 2, STEP)
    level = 10 ** (gain_db / 20) * bench_rejection.STEP
    start = bench_rejection.FIRST + 0.75e-3
    out = np.where((time >= start) & (time <= start + 0.5e-3), level, 0.0)
    out = np.where(time >= start + 0.51e-3, -level, out)
    return {"time": time, "v(out_p)": 0.8 + out / 2, "v(out_m)": 0.8 - out / 2,
            "v(xdut.settle)": np.where(time < 2.1e-3, 1.8, 0.0)}


def bench_records(folder, common_sign=-1, ripple_sign=-1, release=2.1e-3):
    write(folder / "common_a.dat", common_run(1, release=release))
    write(folder / "common_b.dat", common_run(common_sign, release=release))
    write(folder / "ripple_a.dat", ripple_run(1, release=release))
    write(folder / "ripple_b.dat", ripple_run(ripple_sign, release=release))
    write(folder / "gain.dat", gain_run())


# ----------------------------------------------------------------------------
# Common-mode pair
# ----------------------------------------------------------------------------

COMMON_STOP = bench_rejection.COMMON_STOP
RIPPLE_STOP = bench_rejection.RIPPLE_STOP


def test_common_pair_recovers_the_odd_response():
    pair = common_pair()
    assert rejection.cmrr(pair, GAIN_DB, 2.5e-3, COMMON_STOP)["cmrr_db"] == pytest.approx(CMRR_DB, abs=0.02)
    assert rejection.cmrr(pair, GAIN_DB, 4.5e-3, COMMON_STOP)["cmrr_db"] == pytest.approx(CMRR_DB, abs=0.02)
    assert rejection.ota_common_mode(pair, 2.5e-3, COMMON_STOP) == pytest.approx(OTA_CM * 1e3, rel=2e-3)


def test_common_pair_scales_to_the_fitted_stimulus():
    # half the common mode with the same output response reads the same cmrr
    pair = rejection.Pair(common_run(1, common=0.025), common_run(-1, common=0.025), rejection.COMMON_NAMES)
    assert rejection.cmrr(pair, GAIN_DB, 2.5e-3, COMMON_STOP)["cmrr_db"] == pytest.approx(CMRR_DB, abs=0.02)
    assert rejection.ota_common_mode(pair, 2.5e-3, COMMON_STOP) == pytest.approx(2 * OTA_CM * 1e3, rel=2e-3)


def test_common_pair_that_is_not_inverted_fails():
    pair = rejection.Pair(common_run(1), common_run(1), rejection.COMMON_NAMES)
    with pytest.raises(MeasureError, match="not inverted"):
        rejection.cmrr(pair, GAIN_DB, 2.5e-3, COMMON_STOP)
    with pytest.raises(MeasureError, match="not inverted"):
        rejection.ota_common_mode(pair, 2.5e-3, COMMON_STOP)


def test_common_pair_without_its_tone_fails():
    with pytest.raises(MeasureError, match="differs between the runs"):
        rejection.cmrr(common_pair(common=0.0), GAIN_DB, 2.5e-3, COMMON_STOP)


def test_common_pair_fails_while_settle_is_high():
    with pytest.raises(MeasureError, match="settle is high"):
        rejection.cmrr(common_pair(release=3e-3), GAIN_DB, 2.5e-3, COMMON_STOP)


def test_common_pair_record_without_ota_outputs_fails():
    second = common_run(-1)
    del second["v(xdut.xcore.ota_m)"]
    with pytest.raises(MeasureError, match="ota_m"):
        rejection.Pair(common_run(1), second, rejection.COMMON_NAMES)


# ----------------------------------------------------------------------------
# Ripple pair
# ----------------------------------------------------------------------------

def test_ripple_pair_recovers_the_odd_response():
    pair = ripple_pair()
    assert rejection.psrr(pair, GAIN_DB, 2.5e-3, RIPPLE_STOP)["psrr_db"] == pytest.approx(PSRR_DB, abs=0.02)
    assert rejection.psrr(pair, GAIN_DB, 4.5e-3, RIPPLE_STOP)["psrr_db"] == pytest.approx(PSRR_DB, abs=0.02)


def test_ripple_pair_that_is_not_inverted_fails():
    pair = rejection.Pair(ripple_run(1), ripple_run(1), rejection.RIPPLE_NAMES)
    with pytest.raises(MeasureError, match="not inverted"):
        rejection.psrr(pair, GAIN_DB, 2.5e-3, RIPPLE_STOP)


def test_ripple_pair_without_its_ripple_fails():
    with pytest.raises(MeasureError, match="differs between the runs"):
        rejection.psrr(ripple_pair(ripple=0.0), GAIN_DB, 2.5e-3, RIPPLE_STOP)


def test_ripple_pair_fails_while_settle_is_high():
    with pytest.raises(MeasureError, match="settle is high"):
        rejection.psrr(ripple_pair(release=3e-3), GAIN_DB, 2.5e-3, RIPPLE_STOP)


def test_window_shift_is_the_larger_move():
    assert rejection.window_shift({"cmrr_db": 80.0, "psrr_db": 60.0}, {"cmrr_db": 79.0, "psrr_db": 62.5}) == 2.5
    with pytest.raises(MeasureError, match="not finite"):
        rejection.window_shift({"cmrr_db": 80.0, "psrr_db": math.inf}, {"cmrr_db": 80.0, "psrr_db": 60.0})


# ----------------------------------------------------------------------------
# Bench records
# ----------------------------------------------------------------------------

def test_bench_figures_from_records(tmp_path):
    bench_records(tmp_path)
    figures = bench_rejection.figures(tmp_path)
    assert figures["rejection_gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["cmrr_db"] == pytest.approx(CMRR_DB, abs=0.05)
    assert figures["psrr_db"] == pytest.approx(PSRR_DB, abs=0.05)
    assert figures["cmrr_late_db"] == pytest.approx(CMRR_DB, abs=0.05)
    assert figures["psrr_late_db"] == pytest.approx(PSRR_DB, abs=0.05)
    assert figures["rejection_window_shift_db"] < 0.05
    assert figures["ota_cm_50hz_mv"] == pytest.approx(OTA_CM * 1e3, rel=2e-3)


@pytest.mark.parametrize("pair", ["common", "ripple"])
def test_bench_fails_on_a_pair_that_is_not_inverted(tmp_path, pair):
    bench_records(tmp_path, **{f"{pair}_sign": 1})
    with pytest.raises(MeasureError, match="not inverted"):
        bench_rejection.figures(tmp_path)


def test_bench_fails_if_settle_falls_after_the_imbalance_opens(tmp_path):
    bench_records(tmp_path, release=bench_rejection.OPEN + 10e-6)
    with pytest.raises(MeasureError, match="settle is high"):
        bench_rejection.figures(tmp_path)


@pytest.mark.parametrize("name", ["common_a.dat", "common_b.dat", "ripple_a.dat", "ripple_b.dat", "gain.dat"])
def test_bench_fails_on_a_missing_record(tmp_path, name):
    bench_records(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="no such record"):
        bench_rejection.figures(tmp_path)


def test_bench_decks_keep_each_stimulus_apart(tmp_path):
    corner = simulate.Corner("tt", 1.8, 27.0, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    common = bench_rejection.common_deck(corner, "common_b", -1)
    ripple = bench_rejection.ripple_deck(corner, "ripple_b", -1)
    assert "vsupply supply 0     {vdd}\n" in common and "sin({vdd}" not in common
    assert "vcm     cm     0     {vdd/2}\n" in ripple and "sin({vdd/2}" not in ripple and "rimb" not in ripple
    assert f"sin({{vdd}} {-bench_rejection.RIPPLE:g} 100)" in ripple
    assert f"{bench_rejection.RIPPLE_STOP:.9g} 0 5u" in ripple


# ----------------------------------------------------------------------------
# Runs started together
# ----------------------------------------------------------------------------

# A stand-in for ngspice keeps these tests off the simulator. It writes the
# deck's record, or fails or hangs where the deck asks it to.
FAKE_SIMULATOR = """import pathlib, sys, time
deck = pathlib.Path(sys.argv[-1])
text = deck.read_text()
if "hang" in text:
    time.sleep(60)
if "missing" in text:
    print("Error: unable to open missing_file.spice")
    sys.exit(1)
(deck.parent / (deck.stem + ".dat")).write_text("time v(a)\\n0 1\\n")
print("Total analysis time (seconds) = 0.01")
"""


@pytest.fixture
def fake_simulator(tmp_path, monkeypatch):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE_SIMULATOR)
    monkeypatch.setattr(simulate, "SIMULATOR", [sys.executable, str(script)])


def corner(folder):
    return simulate.Corner("tt", 1.8, 27.0, folder, folder / "header.spice", folder / "cells.spice")


def test_runs_together_leave_every_log(tmp_path, fake_simulator):
    logs = simulate.run_together(corner(tmp_path), {"one": "v1 a 0 1", "two": "v1 a 0 1"})
    assert set(logs) == {"one", "two"}
    assert (tmp_path / "one.dat").is_file() and (tmp_path / "two.log").is_file()


def test_runs_together_fail_if_one_fails(tmp_path, fake_simulator):
    with pytest.raises(simulate.SimulationError, match="two"):
        simulate.run_together(corner(tmp_path), {"one": "v1 a 0 1", "two": ".include missing_file.spice"})
    assert (tmp_path / "one.dat").is_file()


def test_runs_together_fail_past_their_time(tmp_path, fake_simulator):
    with pytest.raises(simulate.SimulationError, match="hung: ngspice ended by signal"):
        simulate.run_together(corner(tmp_path), {"one": "v1 a 0 1", "hung": "* hang"}, minutes=0.02)
    assert (tmp_path / "hung.log").is_file()


# ----------------------------------------------------------------------------
# Gain modulation
# ----------------------------------------------------------------------------

def tone_run(sign, depth=0.02, common=0.05, common_sign=1):
    """A 100 Hz tone whose gain is modulated by depth at 50 Hz, with common-mode feedthrough and drift."""
    time = np.arange(0, 22.5e-3 + STEP / 2, STEP)
    phase = 2 * math.pi * 50 * time + math.radians(127)
    cm = common_sign * common * np.sin(phase)
    test = sign * 0.5e-3 * np.sin(2 * math.pi * 100 * time)
    out = 251.0 * test * (1 + depth * np.sin(phase - 0.3)) + 0.02 * cm + 5.0 * cm ** 2 + 3e-3 * time / 22.5e-3
    return {
        "time": time, "v(cm)": 0.9 + cm, "v(src_p)": 0.9 + cm + test / 2, "v(src_m)": 0.9 + cm - test / 2,
        "v(out_p)": 0.8 + out / 2, "v(out_m)": 0.8 - out / 2, "v(xdut.settle)": np.where(time < 2.1e-3, 1.8, 0.0),
    }


def modulation_pair(**second):
    return rejection.Pair(tone_run(1), tone_run(-1, **second), names=rejection.MODULATION_NAMES)


def test_sidebands_of_a_known_modulation():
    figures = rejection.sidebands(modulation_pair(), 2.5e-3, 22.5e-3)
    # a gain ripple of 2% puts 1% of the tone on each side, -40 dB
    assert figures["sideband_lower_db"] == pytest.approx(-40.0, abs=0.05)
    assert figures["sideband_upper_db"] == pytest.approx(-40.0, abs=0.05)
    # the average over each chopping period lowers 100 Hz by 0.1%
    assert figures["tone_out_mv"] == pytest.approx(251.0 * 0.5, rel=2e-3)
    assert figures["common_mvpp"] == pytest.approx(100.0, rel=1e-3)


def test_sidebands_need_the_tone_inverted_and_the_common_mode_kept():
    with pytest.raises(MeasureError, match="not inverted"):
        rejection.sidebands(rejection.Pair(tone_run(1), tone_run(1), names=rejection.MODULATION_NAMES), 2.5e-3, 22.5e-3)
    with pytest.raises(MeasureError, match="not the same in both runs"):
        rejection.sidebands(modulation_pair(common_sign=-1), 2.5e-3, 22.5e-3)
