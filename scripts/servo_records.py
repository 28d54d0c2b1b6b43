#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# servo_records.py   Servo runs and dsl_en-high runs made outside CI
# ----------------------------------------------------------------------------
"""Run the trim and rejection benches with the servo's settings that CI leaves out.

    python3 scripts/servo_records.py [-j RUNS] [CASE ...]

Cases (all by default):

    servo_ss_cold, servo_ff_hot   the trim bench's servo runs at those corners
    servo_small_tt                the same at tt with 50 mV behind 100 kOhm
    mode_on_trim_CORNER           the trim bench with dsl_en high throughout
    mode_on_rejection_CORNER      the rejection bench with dsl_en high

writes records/servo_runs.csv with every figure that each run printed. The
commit of the run is kept beside its folder. No record is written unless
every case ran.
"""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from luzpar import stamp  # noqa: E402

CONFIG = "signoff/luzpar.toml"
OUT = ROOT / "build" / "servo_records"
RECORD = ROOT / "records" / "servo_runs.csv"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?[0-9.eE+-]+)\s*$", re.M)
CORNERS = ("tt", "ss_cold", "ff_hot")

CASES = {
    "servo_ss_cold": ("trim", "ss_cold", {"LUZPAR_SERVO_CORNERS": "all"}),
    "servo_ff_hot": ("trim", "ff_hot", {"LUZPAR_SERVO_CORNERS": "all"}),
    "servo_small_tt": ("trim", "tt", {"LUZPAR_SERVO_OFFSET_MV": "50", "LUZPAR_SERVO_SOURCE_KOHM": "100"}),
}
for corner in CORNERS:
    CASES[f"mode_on_trim_{corner}"] = ("trim", corner, {"LUZPAR_DSL_LEVEL": "1"})
    CASES[f"mode_on_rejection_{corner}"] = ("rejection", corner, {"LUZPAR_DSL_LEVEL": "1"})


def run(name):
    bench, corner, settings = CASES[name]
    folder = OUT / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={**os.environ, **settings})
    log = folder / "spec" / bench / corner / "command.log"
    if result.returncode != 0 or not log.exists():
        raise SystemExit(f"servo_records: {name} failed (exit {result.returncode})\n{result.stdout}\n{result.stderr}")
    figures = FIGURE.findall(log.read_text())
    if not figures:
        raise SystemExit(f"servo_records: {name} printed no figures ({log})")
    return name, bench, corner, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("cases", nargs="*", default=list(CASES))
    arguments = parser.parse_args()
    unknown = [name for name in arguments.cases if name not in CASES]
    if unknown:
        raise SystemExit(f"servo_records: unknown cases {', '.join(unknown)}")

    OUT.mkdir(parents=True, exist_ok=True)
    commit = stamp.commit()
    (OUT.parent / "servo_records.commit").write_text(commit + "\n")
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.j) as pool:
        results = list(pool.map(run, arguments.cases))

    with RECORD.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# servo_runs.csv, written by scripts/servo_records.py from signoff sim runs of commit "
                         f"{commit} (whole channel, core, array and chopper extracted)"])
        writer.writerow(["case", "bench", "corner", "figure", "value"])
        for name, bench, corner, figures in results:
            for figure, value in figures:
                writer.writerow([name, bench, corner, figure, value])
    print(f"servo_records: {len(results)} cases in {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
