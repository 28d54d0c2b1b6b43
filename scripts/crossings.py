#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   Block testbenches at the range crossings
# ----------------------------------------------------------------------------
"""Run the shortest testbench of each block at the crossing corners.

    python3 scripts/crossings.py [-j CORES]

writes crossings/record.md with the command, what signoff printed, and its
table, whether the rows were met or not. The exit code is signoff's.
"""

import argparse
import pathlib
import shlex
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CORNERS = ["ss_cold", "ss_cold_1v98", "ff_hot_1v62", "ss_cold_rc_low", "ff_hot_rc_high"]
BENCHES = ["caps", "chopper", "ota_op", "loop", "cmloop", "sfin_bw", "demod", "headroom", "cmsense", "clockgen_phases"]
OUT = "build/crossings"
RECORD = ROOT / "crossings" / "record.md"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=4)
    cores = parser.parse_args().j

    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "-j", str(cores), "--out", OUT]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    table = ROOT / OUT / "spec" / "table.md"
    lines = [
        "# Crossings record",
        "",
        f"Written by scripts/crossings.py (`make crossings`), which ran `{shlex.join(command)}` and exited with {result.returncode}.",
        "The corners are defined in crossings/crossings.toml. Every row that a bench feeds is judged at every corner, so a miss here is printed as a miss.",
        "",
        "## Printed by signoff",
        "",
        "```",
        result.stdout.rstrip(),
        result.stderr.rstrip(),
        "```",
        "",
        "## Table",
        "",
        table.read_text().rstrip() if table.exists() else "No table was written.",
        "",
    ]
    RECORD.write_text("\n".join(lines))
    print(f"crossings: record in {RECORD.relative_to(ROOT)}, signoff exited with {result.returncode}")
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
