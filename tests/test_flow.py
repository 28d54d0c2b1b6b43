# ----------------------------------------------------------------------------
# test_flow.py   Tests of the flow script's report reading
# ----------------------------------------------------------------------------
import pathlib

import pytest

from luzpar import bench_flow
from luzpar.bench_flow import FlowError

CASES = pathlib.Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

def test_slow_corner_worse():
    setup, hold = bench_flow.worst_slacks(CASES / "flow_slow_worse.rpt")
    assert setup == pytest.approx(18746.156)
    assert hold == pytest.approx(0.120)


def test_fast_corner_worse():
    setup, hold = bench_flow.worst_slacks(CASES / "flow_fast_worse.rpt")
    assert setup == pytest.approx(18746.020)
    assert hold == pytest.approx(0.234)


def test_every_group_of_a_corner_read():
    slacks = bench_flow.read_corner_slacks(CASES / "flow_fast_worse.rpt")
    assert slacks == pytest.approx({
        ("slow", "setup"): 18748.551,
        ("slow", "hold"): 0.753,
        ("fast", "setup"): 18746.020,
        ("fast", "hold"): 0.234,
    })


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        bench_flow.worst_slacks(tmp_path / "6_finish_corners.rpt")


def test_garbled_line_fails():
    with pytest.raises(FlowError, match="unparsed line"):
        bench_flow.worst_slacks(CASES / "flow_garbled.rpt")


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="at fast"):
        bench_flow.worst_slacks(CASES / "flow_one_corner.rpt")


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def test_violations_after_detailed_routing():
    assert bench_flow.route_violations(CASES / "flow_route.json") == 0


def test_missing_violation_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        bench_flow.route_violations(CASES / "flow_route_no_count.json")


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(FlowError, match="missing metrics"):
        bench_flow.route_violations(tmp_path / "5_2_route.json")


# ----------------------------------------------------------------------------
# Whole script
# ----------------------------------------------------------------------------

def test_failed_flow_step_fails(tmp_path, monkeypatch, capsys):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\texit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    assert bench_flow.main([str(tmp_path / "run")]) == 1
    assert "flow stopped" in capsys.readouterr().err
    assert (tmp_path / "run" / "config.mk").is_file()
