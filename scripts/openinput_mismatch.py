#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# openinput_mismatch.py   Open-input loop gain over mismatch samples
# ----------------------------------------------------------------------------
"""Run the openinput bench at tt over fixed-seed mismatch samples and record the loop gain.

    python3 scripts/openinput_mismatch.py [-j CORES] [--samples N] [--read-only]

writes records/openinput_mismatch.csv. The exit code is signoff's, and no
record is written unless every sample gave its loop gain. The commit of the
run is kept in its folder, so that --read-only names the netlist that ran.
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

CONFIG = "signoff/luzpar.toml"
OUT = "build/openinput_mismatch"
ROW = "open_input_loop_gain"
LIMIT = 0.9
RECORD = ROOT / "records" / "openinput_mismatch.csv"


def sample_gains(folder, samples):
    """{sample: loop gain} from the run log of every mismatch sample in folder."""
    gains = {}
    for number in range(1, samples + 1):
        log = folder / f"tt_sample_{number}" / "run.log"
        if not log.exists():
            raise SystemExit(f"openinput_mismatch: no run log for sample {number} ({log})")
        found = re.findall(r"^pfl_loop_gain\s*=\s*(\S+)", log.read_text(), re.M)
        if len(found) != 1:
            raise SystemExit(f"openinput_mismatch: {log} holds {len(found)} loop gains, not one")
        gains[f"tt_sample_{number}"] = float(found[0])
    return gains


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=3)
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--read-only", action="store_true", help="read the run folder of an earlier run")
    arguments = parser.parse_args()

    command = ["signoff", "sim", CONFIG, "openinput", "--corner", "tt", "--samples", str(arguments.samples),
               "-j", str(arguments.j), "--out", OUT]
    # beside the run folder, since signoff refuses a folder with files that it did not write
    stamp_file = ROOT / f"{OUT}.commit"
    if not arguments.read_only:
        stamp_file.parent.mkdir(parents=True, exist_ok=True)
        stamp_file.write_text(stamp.commit() + "\n")
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout.rstrip())
        if result.returncode != 0:
            print(result.stderr.rstrip(), file=sys.stderr)
            return result.returncode
    gains = sample_gains(ROOT / OUT / "spec" / "openinput", arguments.samples)

    with RECORD.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# openinput_mismatch.csv, written by scripts/openinput_mismatch.py from an openinput run "
                         f"(whole channel, tt, code 8, {arguments.samples} fixed-seed mismatch samples, core, array "
                         f"and chopper extracted) of commit {stamp_file.read_text().strip()}"])
        writer.writerow(["sample", "pfl_loop_gain", "at_most_0_9"])
        for where, gain in gains.items():
            writer.writerow([where, f"{gain:.4f}", "met" if gain <= LIMIT else "missed"])
    worst = max(gains.values())
    print(f"openinput_mismatch: largest loop gain {worst:.4f} over {len(gains)} samples, record in "
          f"{RECORD.relative_to(ROOT)}")
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
