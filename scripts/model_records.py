#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py   Model records of the channel at each corner
# ----------------------------------------------------------------------------
"""Records too long for CI, made by the model from block runs at each corner.

The block runs are the model bench's own, run through signoff at the
corner with the whole-channel transient left out. The records are written
to records/ as CSV files and a summary, record.md, which lists every point
that misses a limit of the specification.
"""

import argparse
import csv
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from luzpar import blocks, model, trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
AMPLITUDES = np.geomspace(0.1e-3, 4e-3, 25)
FREQUENCIES = np.geomspace(0.5, 150.0, 25)
NOISE_FREQUENCIES = np.geomspace(0.5, 150.0, 25)
LEVELS = np.linspace(0.20, 0.75, 23)
THD_LIMIT_DB = -40.0
STEP_LIMIT_DB = 1.0
RANGE_LIMIT_DB = 6.0
NOISE_LIMIT_UVRMS = 5.0


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def parameters_at(corner, work):
    folder = work / corner
    environment = dict(os.environ, LUZPAR_MODEL_BLOCKS_ONLY="1")
    done = subprocess.run(["signoff", "sim", "signoff/luzpar.toml", "model", "--corner", corner, "--out", str(folder)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    record = folder / "spec" / "model" / corner / "parameters.json"
    # signoff sim exits non-zero here in any case, because the agreement row
    # needs the transient that is left out, so the bench's own exit is read
    if "exited with" in done.stdout + done.stderr or not record.is_file():
        sys.exit(f"model_records: block runs at {corner} failed:\n{done.stdout}{done.stderr}")
    return blocks.load(record)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def write_csv(path, header, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# {path.name}, written by scripts/model_records.py from the model; do not edit"])
        writer.writerow(header)
        writer.writerows(rows)


def records(parameters, out):
    corners = list(parameters)
    codes = {}
    for corner, part in parameters.items():
        gains = model.gains_db(part)
        codes[corner] = (gains, trim.choose_code(lambda asked: {code: gains[code] for code in asked}).code)

    write_csv(out / "gain_code.csv", ["code"] + [f"gain_db_{corner}" for corner in corners],
              [[code] + [f"{codes[corner][0][code]:.4f}" for corner in corners] for code in range(16)])
    write_csv(out / "boost_cm.csv", ["vcm_v"] + [f"boost_db_{corner}" for corner in corners],
              [[f"{level:.4f}"] + [f"{boost_db(parameters[corner], level):.4f}" for corner in corners] for level in LEVELS])
    write_csv(out / "thd_amplitude.csv", ["amplitude_mvpp"] + [f"thd_db_{corner}" for corner in corners],
              [[f"{amplitude * 1e3:.4f}"] + [f"{model.thd_db(parameters[corner], codes[corner][1], amplitude):.3f}" for corner in corners]
               for amplitude in AMPLITUDES])
    write_csv(out / "gain_frequency.csv", ["frequency_hz"] + [f"gain_db_{corner}" for corner in corners],
              [[f"{frequency:.4f}"] + [f"{model.channel_gain_db(parameters[corner], codes[corner][1], frequency=frequency):.4f}"
                                      for corner in corners] for frequency in FREQUENCIES])
    densities = {corner: model.noise_density(parameters[corner], NOISE_FREQUENCIES) for corner in corners}
    write_csv(out / "noise_density.csv", ["frequency_hz"] + [f"density_nv_{corner}" for corner in corners],
              [[f"{frequency:.4f}"] + [f"{densities[corner][index] * 1e9:.3f}" for corner in corners]
               for index, frequency in enumerate(NOISE_FREQUENCIES)])
    return codes


def boost_db(part, level):
    """Mean small-signal boost of the four varactor sides at a track level."""
    gains = [model.boost_gain(part.charge[side], part.gate_parasitic[side], level, 1e-3) for side in blocks.SIDES]
    return 20 * np.log10(np.mean(gains))


def summary(parameters, codes, out):
    lines = ["# Model records", "",
             "Written by scripts/model_records.py (`make records`) from the model, with parameters from the model",
             "bench's block runs at each corner (core, array and chopper extracted). These are model figures, not",
             "transistor figures. Every point that misses a limit of the specification is listed under Misses.", "",
             "| Corner | Code | Gain (dB) | Largest step (dB) | Range (dB) | THD at 2 mVpp (dB) | Flatness 0.5 to 150 Hz (dB) | Noise (uVrms) |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    for corner, part in parameters.items():
        gains, code = codes[corner]
        values = [gains[index] for index in range(16)]
        steps = np.abs(np.diff(values))
        span = max(values) - min(values)
        thd = model.thd_db(part, code, 2e-3)
        response = [model.channel_gain_db(part, code, frequency=frequency) for frequency in FREQUENCIES]
        noise = model.input_noise(part).total_uvrms
        lines.append(f"| {corner} | {code} | {gains[code]:.2f} | {steps.max():.2f} | {span:.2f} | {thd:.1f} | "
                     f"{max(response) - min(response):.3f} | {noise:.2f} |")
        if steps.max() > STEP_LIMIT_DB:
            misses.append(f"{corner}: largest trim step {steps.max():.2f} dB, above {STEP_LIMIT_DB} dB")
        if span < RANGE_LIMIT_DB:
            misses.append(f"{corner}: trim range {span:.2f} dB, below {RANGE_LIMIT_DB} dB")
        if thd >= THD_LIMIT_DB:
            misses.append(f"{corner}: THD {thd:.1f} dB at 2 mVpp, not below {THD_LIMIT_DB} dB")
        if noise > NOISE_LIMIT_UVRMS:
            misses.append(f"{corner}: noise {noise:.2f} uVrms, above {NOISE_LIMIT_UVRMS} uVrms")
        loud = [amplitude for amplitude in AMPLITUDES if model.thd_db(part, code, amplitude) >= THD_LIMIT_DB]
        if loud:
            misses.append(f"{corner}: THD is at or above {THD_LIMIT_DB} dB from {min(loud) * 1e3:.2f} mVpp "
                          f"(the limit applies at 2 mVpp)")
    lines += ["", "## Misses", ""] + ([f"- {miss}" for miss in misses] or ["None."])
    lines += ["", "The model's THD holds only the varactors' charge-curve distortion, with the track level held at",
              "the code's level. It leaves out the OTA output common mode that reaches the track level, so it",
              "is not an estimate of the channel's THD, which comes from the trim bench and make thd-curve."]
    (out / "record.md").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default="build/records", help="folder for the block runs")
    parser.add_argument("--out", default="records", help="folder for the records")
    arguments = parser.parse_args()
    work, out = ROOT / arguments.work, ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    parameters = {corner: parameters_at(corner, work) for corner in CORNERS}
    codes = records(parameters, out)
    summary(parameters, codes, out)
    print(f"model_records: wrote {out}")


if __name__ == "__main__":
    main()
