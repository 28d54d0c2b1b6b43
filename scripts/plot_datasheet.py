#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py   Datasheet curves from the model records
# ----------------------------------------------------------------------------
"""Small PNG plots of the datasheet's main curves.

The curves come from records/ (scripts/model_records.py, and
scripts/thd_curve.py for the transistor THD curve). With --signoff, the
transistor gain of each code is read from the codes bench of that sign-off
run folder and written to records/codes_signoff.csv first, so the gain plot
shows both.
"""

import argparse
import csv
import pathlib
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2a8c4a", "ff_hot": "#c0392b"}
SIZE = (5.6, 3.4)
DPI = 90


def read(path):
    with path.open() as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    header, body = rows[0], rows[1:]
    if not body:
        raise SystemExit(f"plot_datasheet: {path} holds no data")
    return {name: [float(row[index]) for row in body] for index, name in enumerate(header)}


def collect_codes(folder, name, out):
    """Transistor gain of each code from the codes bench's post.log at each corner."""
    rows = []
    for corner in CORNERS:
        log = folder / "spec" / "codes" / corner / "post.log"
        if not log.is_file():
            raise SystemExit(f"plot_datasheet: {log} is missing")
        values = dict(re.findall(r"^gain_db_code(\d+) = (\S+)$", log.read_text(), re.M))
        if sorted(map(int, values)) != list(range(16)):
            raise SystemExit(f"plot_datasheet: {log} does not hold all 16 codes")
        rows.append([float(values[str(code)]) for code in range(16)])
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# codes_signoff.csv, written by scripts/plot_datasheet.py from the codes bench of {name}"])
        writer.writerow(["code"] + [f"gain_db_{corner}" for corner in CORNERS])
        for code in range(16):
            writer.writerow([code] + [f"{row[code]:.4f}" for row in rows])


def figure(xlabel, ylabel):
    fig, axes = plot.subplots(figsize=SIZE, dpi=DPI)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    return fig, axes


def save(fig, axes, name):
    axes.legend(fontsize=8, frameon=False)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / name)
    plot.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", help="sign-off run folder (build/signoff/luzpar) for the transistor gain of each code")
    parser.add_argument("--name", default="a sign-off run", help="the run's name for the record's header")
    arguments = parser.parse_args()
    records = ROOT / "records"
    if arguments.signoff:
        collect_codes(pathlib.Path(arguments.signoff), arguments.name, records / "codes_signoff.csv")

    # gain against code
    model = read(records / "gain_code.csv")
    fig, axes = figure("Trim code", "Gain at 100 Hz (dB)")
    transistors = records / "codes_signoff.csv"
    measured = read(transistors) if transistors.is_file() else None
    for corner in CORNERS:
        axes.plot(model["code"], model[f"gain_db_{corner}"], color=COLOURS[corner], label=f"{corner}, model")
        if measured:
            axes.plot(measured["code"], measured[f"gain_db_{corner}"], "o", markersize=3, color=COLOURS[corner],
                      label=f"{corner}, transistors")
    axes.axhspan(47, 49, color="#f3f3f3", zorder=0)
    save(fig, axes, "gain_code.png")

    # boost gain against common mode
    boost = read(records / "boost_cm.csv")
    fig, axes = figure("Track common mode (V)", "Boost gain (dB)")
    for corner in CORNERS:
        axes.plot(boost["vcm_v"], boost[f"boost_db_{corner}"], color=COLOURS[corner], label=corner)
    save(fig, axes, "boost_cm.png")

    # THD against amplitude: the model's varactors at every corner, and the
    # whole transistor channel at tt from make thd-curve where it has run
    thd = read(records / "thd_amplitude.csv")
    fig, axes = figure("Input amplitude (mVpp)", "THD (dB)")
    for corner in CORNERS:
        axes.semilogx(thd["amplitude_mvpp"], thd[f"thd_db_{corner}"], color=COLOURS[corner],
                      label=f"{corner}, model, varactors alone")
    channel = records / "thd_amplitude_transistors.csv"
    if channel.is_file():
        points = read(channel)
        axes.semilogx(points["amplitude_mvpp"], points["thd_db"], "o-", markersize=4, color=COLOURS["tt"],
                      linewidth=0.8, label="tt, transistors, whole channel")
    axes.axhline(-40, color="#888888", linewidth=0.8, linestyle="--")
    save(fig, axes, "thd_amplitude.png")

    # noise density
    noise = read(records / "noise_density.csv")
    fig, axes = figure("Frequency (Hz)", "Input noise (nV/rtHz)")
    for corner in CORNERS:
        axes.semilogx(noise["frequency_hz"], noise[f"density_nv_{corner}"], color=COLOURS[corner], label=corner)
    axes.set_ylim(bottom=0)
    save(fig, axes, "noise_density.png")

    # gain against frequency
    response = read(records / "gain_frequency.csv")
    fig, axes = figure("Frequency (Hz)", "Gain at the trimmed code (dB)")
    for corner in CORNERS:
        axes.semilogx(response["frequency_hz"], response[f"gain_db_{corner}"], color=COLOURS[corner], label=corner)
    axes.set_ylim(47, 49)
    save(fig, axes, "gain_frequency.png")
    print("plot_datasheet: wrote doc/*.png")


if __name__ == "__main__":
    main()
