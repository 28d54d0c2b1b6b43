# ----------------------------------------------------------------------------
# bench_logic.py   Clock generator bench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Run the clock generator's self-checking bench and its reset test on the
RTL and on the synthesised netlist, and print the summed counts."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FOLDER = ROOT / "build" / "logic"
CELLS = pathlib.PurePath("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")

DESIGNS = {
    "rtl":     ROOT / "rtl" / "clockgen.sv",
    "netlist": ROOT / "build" / "clockgen" / "clockgen.v",
}

# top module, its own sources and the count that it prints
TESTS = {
    "check": ("clockgen_check", [BENCHES / "clockgen_model.sv", BENCHES / "clockgen_check.sv"], "mismatches"),
    "reset": ("clockgen_reset", [BENCHES / "clockgen_reset.sv"], "unknown_outputs"),
}

# UNIT_DELAY puts 1 ns on every flop output of the kit's cell models, so
# flops clocked on the same edge never race in the simulator.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
MINUTES = 5


class LogicError(RuntimeError):
    """A compile or run that failed, or a log without its summary."""


# ----------------------------------------------------------------------------
# Summary lines
# ----------------------------------------------------------------------------

def read_count(text, name):
    """The count on the one line 'name = N' of a log."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise LogicError(f"no '{name} =' line")
    if len(lines) > 1:
        raise LogicError(f"'{name} =' is printed {len(lines)} times")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if match is None:
        raise LogicError(f"garbled line '{lines[0]}'")
    return int(match.group(1))


def read_summary(text, name):
    """The count under name, from a log that must also show at least one check."""
    checks = read_count(text, "checks")
    if checks == 0:
        raise LogicError("no output was checked")
    return read_count(text, name), checks


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set")
    folder = pathlib.Path(pdk) / CELLS
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    return files


def call(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {MINUTES} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        found = [line.strip() for line in text.splitlines() if line.strip()][-3:]
        raise LogicError(f"{command[0]} failed (exit {done.returncode}): {'; '.join(found) or 'no message'}")
    return text


def run(test, design, folder, cells):
    top, sources, name = TESTS[test]
    netlist = DESIGNS[design]
    label = f"{test}_{design}"

    program = folder / f"{label}.vvp"
    call(["iverilog", "-g2012", *DEFINES, "-s", top, "-o", str(program), *map(str, cells), str(netlist), *map(str, sources)],
         folder, folder / f"{label}_compile.log")
    text = call(["vvp", "-n", str(program)], folder, folder / f"{label}.log")

    try:
        count, checks = read_summary(text, name)
    except LogicError as error:
        raise LogicError(f"{label}: {error}") from None
    print(f"logic: {test} on {design}: {name} {count} in {checks} checks", file=sys.stderr)
    return count


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for netlist in DESIGNS.values():
            if not netlist.is_file():
                raise LogicError(f"{netlist} is missing; run make clockgen")
        cells = cell_models()
        failures = sum(run("check", design, folder, cells) for design in DESIGNS)
        unknown = sum(run("reset", design, folder, cells) for design in DESIGNS)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
