# ----------------------------------------------------------------------------
# test_simulate.py   Tests of the run helpers that need no simulator
# ----------------------------------------------------------------------------
import pytest

from luzpar import simulate

# two points of a held-phase run in ngspice's ascii raw form, typed here
HEAD = """Title: * held-phase run
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\ti(vdd)\tcurrent
\t3\tv(xcore.xcmfb.int)\tvoltage
\t4\tv(xcore.xota.m1#dbody)\tvoltage
Values:
"""
POINTS = " 0\t1.99e-03\n\t1.8\n\t-3.4e-06\n\t0.4360\n\t0.1\n 1\t2.0e-03\n\t1.8\n\t-3.4e-06\n\t0.4361\n\t0.1\n"


def write(folder, text):
    path = folder / "settled.raw"
    path.write_text(text)
    return path


def test_last_levels_keeps_node_voltages_of_the_last_point(tmp_path):
    levels = simulate.last_levels(write(tmp_path, HEAD + POINTS))
    assert levels == {"v(vdd)": 1.8, "v(xcore.xcmfb.int)": 0.4361}


@pytest.mark.parametrize("text", [HEAD, HEAD + POINTS.rsplit("\t", 1)[0] + "\n", None])
def test_last_levels_refuses_a_raw_file_without_whole_points(tmp_path, text):
    path = tmp_path / "absent.raw" if text is None else write(tmp_path, text)
    with pytest.raises(simulate.SimulationError):
        simulate.last_levels(path)


def test_held_phases_start_in_settle_only_when_settling():
    held = simulate.held_phases()
    settling = simulate.held_phases(settling=True)
    assert "vphase_settle settle 0 {vdd*0}" in held
    assert "vphase_settle settle 0 pwl(0 {vdd} 0.0002 {vdd} 0.000201 0)" in settling
    assert "vphase_settle_b settle_b 0 pwl(0 0 0.0002 0 0.000201 {vdd})" in settling
    assert "vphase_p2 p2 0 {vdd*1}" in settling


def test_loop_deck_starts_in_settle_and_keeps_its_control_block():
    from luzpar import bench_loop

    circuit, control = bench_loop.split(bench_loop.DECK.read_text())
    assert control.startswith(".control\n") and control.endswith(".endc")
    assert ".nodeset" not in circuit
    started = bench_loop.settling(circuit)
    assert "vset settle 0 pwl(0 {vdd} 0.0002 {vdd} 0.000201 0)" in started
    assert "vsetb settle_b 0 pwl(0 0 0.0002 0 0.000201 {vdd})" in started


def test_loop_deck_without_its_settle_source_is_refused():
    from luzpar import bench_loop

    with pytest.raises(simulate.SimulationError):
        bench_loop.settling("vdd vdd 0 {vdd}\nvsetb settle_b 0 {vdd}")
