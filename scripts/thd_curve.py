#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thd_curve.py   Transistor THD against input amplitude
# ----------------------------------------------------------------------------
"""Run the whole channel at tt at each amplitude, trimmed in each run, and record the THD.

    python3 scripts/thd_curve.py [-j CORES]

writes records/thd_amplitude_transistors.csv, which scripts/plot_datasheet.py
plots beside the model's curve. The exit code is signoff's, and no record is
written unless every amplitude gave its figures.
"""

import argparse
import csv
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from luzpar import stamp  # noqa: E402

CONFIG = "scripts/thd_curve.toml"
AMPLITUDES = ["0.5", "1", "2", "3", "4"]
OUT = "build/thd_curve"
RECORD = ROOT / "records" / "thd_amplitude_transistors.csv"
FIGURES = ["amplitude_code", "amplitude_gain_db", "amplitude_thd_db", "amplitude_ota_cm_2f_mv"]


def figures(log):
    values = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)) if log.is_file() else {}
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SystemExit(f"thd_curve: {log} lacks {', '.join(missing)}")
    return [float(values[name]) for name in FIGURES]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=2)
    cores = parser.parse_args().j

    command = ["signoff", "sim", CONFIG, "thd_curve", "--corner", "tt", "--at", "amplitude=" + ",".join(AMPLITUDES),
               "-j", str(cores), "--out", OUT]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.rstrip())
    if result.returncode != 0:
        print(result.stderr.rstrip(), file=sys.stderr)
        return result.returncode

    # signoff names each run folder after the amplitude as a float
    rows = []
    for amplitude in AMPLITUDES:
        folder = ROOT / OUT / "spec" / "thd_curve" / f"tt_amplitude_{float(amplitude)}"
        rows.append([float(amplitude)] + figures(folder / "command.log"))

    # each run trims its own part, and the curve is one part at one code
    codes = sorted({int(row[1]) for row in rows})
    if len(codes) != 1:
        raise SystemExit(f"thd_curve: the trim chose codes {codes} in the runs of one part")

    with RECORD.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# thd_amplitude_transistors.csv, written by scripts/thd_curve.py from a thd_curve run "
                         f"(whole channel, tt, trimmed code {codes[0]}, core, array and chopper extracted) of commit {stamp.commit()}"])
        writer.writerow(["amplitude_mvpp", "gain_db", "thd_db", "ota_cm_2f_mv"])
        for row in rows:
            writer.writerow([f"{row[0]:.2f}", f"{row[2]:.4f}", f"{row[3]:.3f}", f"{row[4]:.4f}"])
    print(f"thd_curve: record in {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
