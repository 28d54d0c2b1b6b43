#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_parts.py   Channel transient CPU time, part by part
# ----------------------------------------------------------------------------
"""Time copies of the channel transient with one part made ideal in each.

    python3 scripts/cpu_parts.py RUN_FOLDER [-j CORES] [--ms MS]

RUN_FOLDER is the openinput bench's run folder at tt from `signoff sim`
(build/.../spec/openinput/tt), whose run.sp and cells.spice hold the channel
with its drawn cells extracted. Each copy drives the inputs from 100 kOhm
with 2 mVpp at 100 Hz at code 8 and runs MS of transient. The CPU time of
each copy is ngspice's own transient time (rusage trantime). Writes
records/cpu_parts.csv.
"""

import argparse
import concurrent.futures
import csv
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORD = ROOT / "records" / "cpu_parts.csv"
DRAWN = ["chopper_in", "cap_array", "demod_core"]
PHASES = ["ch1", "ch1_b", "ch2", "ch2_b", "p1", "p1_b", "p2", "p2_b", "p3", "p3_b", "p4", "p4_b", "settle", "settle_b"]
EDGE = 5e-9


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def channel_head(run_deck):
    """The run deck up to the bench's own sources, with its input network replaced."""
    text = run_deck.read_text()
    head = text[:text.index(".control")]
    head = re.sub(r"^vin .*$", "vin_p     src_p     0         sin({vdd/2} 0.5m 100)\n"
                                "vin_m     src_m     0         sin({vdd/2} -0.5m 100)", head, flags=re.M)
    head = re.sub(r"^rsrc_p .*$", "rsrc_p    src_p     in_p      100k", head, flags=re.M)
    head = re.sub(r"^rsrc_m .*$", "rsrc_m    src_m     in_m      100k", head, flags=re.M)
    head = re.sub(r"^[vrc]kick_.*\n", "", head, flags=re.M)
    return head


def tail(run_deck):
    text = run_deck.read_text()
    return text[text.index(".endc") + len(".endc"):]


def control(milliseconds, saves=""):
    lines = [".control", "set num_threads=1", f"save v(xdut.xcore.vcm) v(xdut.xcore.ib_lad) {saves}"]
    lines += [f"tran 0.5u {milliseconds}m 0 5u"]
    if saves:
        lines += [f"wrdata phases.txt {saves}"]
    end = f"{0.95 * milliseconds}m"
    lines += ["rusage trantime", f"meas tran vcm_level find v(xdut.xcore.vcm) at={end}",
              f"meas tran tap_level find v(xdut.xcore.ib_lad) at={end}", ".endc"]
    return "\n".join(lines)


def cell_blocks(cells):
    """{name: text} of each subcircuit block of cells.spice, with its comment line."""
    blocks, name, lines = {}, None, []
    for line in cells.splitlines():
        found = re.match(r"\.subckt\s+(\S+)", line)
        if found:
            name, lines = found.group(1), lines + [line]
            continue
        lines.append(line)
        if line.startswith(".ends") and name:
            blocks[name] = "\n".join(lines)
            name, lines = None, []
    return blocks


def schematic_cells(cells):
    """cells.spice with the extracted blocks replaced by their schematics."""
    text = cells
    for block in DRAWN:
        extracted = re.search(rf"\* {block}, extracted by Magic\n\.subckt {block} .*?\n\.ends {block}\n", text, re.S)
        if not extracted:
            raise SystemExit(f"cpu_parts: {block} is not extracted in cells.spice")
        schematic = (ROOT / "spice" / f"{block}.spice").read_text()
        text = text.replace(extracted.group(0), f"* {block}, schematic\n{schematic}\n")
    return text


def ideal_ladder_cells(cells, vcm_level, tap_level):
    """cells.spice with trim_ladder replaced by its operating levels at code 8."""
    found = re.search(r"\.subckt trim_ladder .*?\n\.ends trim_ladder", cells, re.S)
    if not found:
        raise SystemExit("cpu_parts: no trim_ladder in cells.spice")
    ideal = (".subckt trim_ladder trim0 trim1 trim2 trim3 tap3 vcm vdd vss\n"
             f"vvcm  vcm  vss {vcm_level}\n"
             f"vtap  tap3 vss {tap_level}\n"
             ".ends trim_ladder")
    return cells.replace(found.group(0), ideal)


def ideal_clock_head(head, phases):
    """The channel with the clockgen's kit cells replaced by sources of its recorded phases."""
    lines = [".subckt clockgen clk rst_n trim0 trim1 trim2 trim3 " + " ".join(PHASES) + " vdd vss"]
    for name, points in phases.items():
        pairs = " ".join(f"{time:.9g} {level:.6g}" for time, level in points)
        lines.append(f"v{name} {name} vss pwl({pairs})")
    lines.append(".ends clockgen")
    return head.replace(".include cells.spice", ".include cells.spice\n" + "\n".join(lines))


def without_clockgen(cells):
    return re.sub(r"\.subckt clockgen .*?\n\.ends clockgen\n", "", cells, flags=re.S)


def read_phases(record, vdd):
    """Edges of each phase from wrdata columns, as PWL points with 5 ns ramps."""
    rows = [[float(value) for value in line.split()] for line in record.read_text().splitlines() if line.strip()]
    if not rows:
        raise SystemExit(f"cpu_parts: {record} is empty")
    phases = {}
    for index, name in enumerate(PHASES):
        column = 2 * index + 1
        level = [row[column] > vdd / 2 for row in rows]
        points = [(0.0, vdd * level[0])]
        for row, before, after in zip(rows[1:], level, level[1:]):
            if before != after:
                points += [(row[0] - EDGE, vdd * before), (row[0], vdd * after)]
        phases[name] = points
    return phases


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = re.search(r"(?:Total analysis time|Transient analysis time|trantime)\s*=\s*([0-9.eE+-]+)", log)
    if done.returncode != 0 or not found:
        raise SystemExit(f"cpu_parts: {folder.name} failed (exit {done.returncode}), see {folder / 'run.log'}")
    levels = re.search(r"vcm_level\s*=\s*([0-9.eE+-]+).*?tap_level\s*=\s*([0-9.eE+-]+)", log, re.S)
    return float(found.group(1)), levels


def write_copy(folder, head, cells, body, source):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(head + body + tail(source / "run.sp"))
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text((source.parent.parent.parent / "spice" / ".spiceinit").read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--ms", type=float, default=3.0)
    arguments = parser.parse_args()
    source = arguments.folder.resolve()
    work = ROOT / "build" / "cpu_parts"
    vdd = 1.8

    head = channel_head(source / "run.sp")
    cells = (source / "cells.spice").read_text()
    phases = " ".join(f"v(xdut.{name})" for name in PHASES)

    # the base copy records the phases and levels that the ideal copies use
    write_copy(work / "base", head, cells, control(arguments.ms, phases), source)
    base_time, levels = run(work / "base")
    if not levels:
        raise SystemExit("cpu_parts: the base copy printed no ladder levels")
    recorded = read_phases(work / "base" / "phases.txt", vdd)

    copies = {
        "chgtol_1e-14": (head.replace("chgtol=1e-16", "chgtol=1e-14"), cells),
        "drawn_cells_schematic": (head, schematic_cells(cells)),
        "ladder_ideal": (head, ideal_ladder_cells(cells, levels.group(1), levels.group(2))),
        "clock_ideal": (ideal_clock_head(head, recorded), without_clockgen(cells)),
        "clock_ideal_chgtol_1e-14": (ideal_clock_head(head, recorded).replace("chgtol=1e-16", "chgtol=1e-14"),
                                     without_clockgen(cells)),
    }
    for name, (copy_head, copy_cells) in copies.items():
        write_copy(work / name, copy_head, copy_cells, control(arguments.ms), source)
    with concurrent.futures.ThreadPoolExecutor(arguments.j) as pool:
        times = dict(zip(copies, pool.map(lambda name: run(work / name)[0], copies)))

    with RECORD.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# cpu_parts.csv, written by scripts/cpu_parts.py from {arguments.ms:g} ms copies of the "
                         f"openinput run deck at tt, 100 kOhm sources, 2 mVpp at 100 Hz, code 8, {arguments.j} at once"])
        writer.writerow(["copy", "cpu_s", "cpu_s_per_ms", "against_base"])
        writer.writerow(["base", f"{base_time:.1f}", f"{base_time / arguments.ms:.1f}", "1.00"])
        for name, seconds in times.items():
            writer.writerow([name, f"{seconds:.1f}", f"{seconds / arguments.ms:.1f}", f"{seconds / base_time:.2f}"])
    print(RECORD.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
