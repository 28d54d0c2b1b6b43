# ----------------------------------------------------------------------------
# test_bench_logic.py   Tests of the logic bench's summary reading
# ----------------------------------------------------------------------------
import pathlib

import pytest

from luzpar import bench_logic
from luzpar.bench_logic import LogicError

CASES = pathlib.Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_known_summary():
    assert bench_logic.read_summary(text("logic_check_ok.log"), "mismatches") == (2, 656)


def test_mismatch_lines_are_not_the_summary():
    assert bench_logic.read_count(text("logic_check_ok.log"), "checks") == 656


def test_garbled_count_fails():
    with pytest.raises(LogicError, match="garbled"):
        bench_logic.read_summary(text("logic_check_garbled.log"), "mismatches")


def test_missing_count_fails():
    with pytest.raises(LogicError, match="no 'mismatches ='"):
        bench_logic.read_summary(text("logic_check_missing.log"), "mismatches")


def test_repeated_count_fails():
    with pytest.raises(LogicError, match="2 times"):
        bench_logic.read_count("mismatches = 0\nmismatches = 0\n", "mismatches")


def test_no_checks_fails():
    with pytest.raises(LogicError, match="no output was checked"):
        bench_logic.read_summary("checks = 0\nunknown_outputs = 0\n", "unknown_outputs")


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(bench_logic.DESIGNS, "netlist", tmp_path / "clockgen.v")
    assert bench_logic.main() != 0
    output = capsys.readouterr()
    assert "failures =" not in output.out
    assert "clockgen.v is missing" in output.err
