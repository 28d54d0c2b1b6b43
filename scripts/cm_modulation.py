#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cm_modulation.py   Tone sidebands from the input common mode
# ----------------------------------------------------------------------------
"""Run the cm_modulation bench at tt and record the sidebands of its tone.

    python3 scripts/cm_modulation.py

writes records/cm_modulation.csv. The exit code is signoff's, and no record
is written unless the bench gave every figure.
"""

import csv
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from luzpar import stamp  # noqa: E402
from luzpar import rejection  # noqa: E402
from luzpar.bench_modulation import CODE, RELEASES  # noqa: E402

CONFIG = "scripts/cm_modulation.toml"
OUT = "build/cm_modulation"
RECORD = ROOT / "records" / "cm_modulation.csv"
FIGURES = ["common_mvpp", "tone_out_mv", "sideband_lower_db", "sideband_upper_db"]


def figures(log, release):
    """The pair's figures for the release given, from the bench's printed lines."""
    names = [f"modulation_{release}_{name}" for name in FIGURES]
    values = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M)) if log.is_file() else {}
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"cm_modulation: {log} lacks {', '.join(missing)}")
    return [float(values[name]) for name in names]


def main():
    command = ["signoff", "sim", CONFIG, "cm_modulation", "--corner", "tt", "--out", OUT]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.rstrip())
    if result.returncode != 0:
        print(result.stderr.rstrip(), file=sys.stderr)
        return result.returncode

    log = ROOT / OUT / "spec" / "cm_modulation" / "tt" / "command.log"
    results = {release: figures(log, release) for release in RELEASES}
    common = results["mean"][0]
    test, cm = rejection.TEST_TONE, rejection.COMMON_TONE
    with RECORD.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# cm_modulation.csv, written by scripts/cm_modulation.py from a cm_modulation run "
                         f"(whole channel, tt, code {CODE}, core, array and chopper extracted, 1 mVpp at {test:g} Hz "
                         f"differential, {common:.1f} mVpp at {cm:g} Hz common mode through the electrode imbalance, "
                         f"settle released with the common mode at its mean and at its peak) of commit {stamp.commit()}"])
        writer.writerow(["release", "frequency_hz", "relative_to_tone_db", "tone_out_mv"])
        for release, (_, tone, lower, upper) in results.items():
            writer.writerow([release, f"{test - cm:g}", f"{lower:.2f}", f"{tone:.4f}"])
            writer.writerow([release, f"{test + cm:g}", f"{upper:.2f}", f"{tone:.4f}"])
    print(f"cm_modulation: record in {RECORD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
