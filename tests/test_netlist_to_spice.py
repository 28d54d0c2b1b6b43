# ---------------------------------------------------------------------------
# test_netlist_to_spice.py   Tests of the clock generator SPICE writer
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist_to_spice.py"
CASES = ROOT / "tests" / "cases"


def run(netlist, output, top="tiny"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "--top", top, "-o", str(output)],
        capture_output=True, text=True)


def test_tiny_netlist_matches_known_answer(tmp_path):
    output = tmp_path / "tiny.spice"
    result = run(CASES / "netlist_tiny.json", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "netlist_tiny.spice").read_text()


def test_pin_order_and_supplies_follow_kit(tmp_path):
    output = tmp_path / "tiny.spice"
    run(CASES / "netlist_tiny.json", output)
    lines = output.read_text().splitlines()
    gate = next(line for line in lines if line.startswith("xgate "))
    assert gate.split()[1:9] == ["a_inverted", "sel0", "vdd", "vss", "vss", "vdd", "vdd", "y"]


def test_missing_file_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = run(CASES / "netlist_absent.json", output)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not output.exists()


def test_garbled_file_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = run(CASES / "netlist_garbled.json", output)
    assert result.returncode != 0
    assert "not a JSON netlist" in result.stderr
    assert not output.exists()


def test_unknown_cell_fails(tmp_path):
    result = run(CASES / "netlist_unknown_cell.json", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "sky130_fd_sc_hd__nor2_7" in result.stderr


def test_undefined_value_fails(tmp_path):
    result = run(CASES / "netlist_undefined.json", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "undefined" in result.stderr


def test_missing_module_fails(tmp_path):
    result = run(CASES / "netlist_tiny.json", tmp_path / "out.spice", top="clockgen")
    assert result.returncode != 0
    assert "no module clockgen" in result.stderr
