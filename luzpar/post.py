# ----------------------------------------------------------------------------
# post.py   Figures of the channel testbenches from their records
# ----------------------------------------------------------------------------
"""Turn the records that the channel decks write into figures.

    python -m luzpar.post BENCH [FOLDER]

reads FOLDER/BENCH.dat (FOLDER defaults to $SIGNOFF_DIR) and prints one
"name = value" line for each figure. Any record that cannot give its figures
ends the command with a message and exit code 1.
"""

import math
import os
import pathlib
import sys

import numpy as np

from luzpar import measure
from luzpar.measure import MeasureError

CHOP_PERIOD = 250e-6
SLOT = 1.75e-3             # one trim code in the codes and trim benches
ZERO = 0.75e-3             # zero input at the start of a slot
HOLD = 0.5e-3              # each input step
SIGNAL = 100.0
CIN_OVER_CF_DB = 40.0      # Cin and Cf are 100 and 1 identical MIM units
SETTLE_LOW = 0.3           # settle counts as released below this level (V)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def released(record, start, stop):
    """Fail unless settle stays low over the whole window."""
    level = measure.window_max(record["time"], record["v(xdut.settle)"], start, stop)
    if level > SETTLE_LOW:
        raise MeasureError(f"settle is high ({level:.2f} V) inside the window {start * 1e3:g} ms to {stop * 1e3:g} ms")


def differential(record, plus, minus):
    return record[plus] - record[minus]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def channel(folder, start=2.5e-3):
    """100 Hz gain, demodulator gain, supply current and OTA differential DC over one signal period."""
    ota_p, ota_m = "v(xdut.xcore.ota_p)", "v(xdut.xcore.ota_m)"
    record = measure.read_record(folder / "channel.dat", ["v(src_p)", "v(src_m)", "v(out_p)", "v(out_m)", "v(xdut.settle)", "vdd#branch", ota_p, ota_m])
    time = record["time"]
    stop = start + 1 / SIGNAL
    released(record, start, stop)
    source = measure.tone_amplitude(time, differential(record, "v(src_p)", "v(src_m)"), SIGNAL, start)
    output = measure.tone_amplitude(time, differential(record, "v(out_p)", "v(out_m)"), SIGNAL, start)
    gain = measure.gain_db(output, source)
    return {
        "gain_db": gain,
        "demod_gain_db": gain - CIN_OVER_CF_DB,
        "idd_ua": -measure.window_average(time, record["vdd#branch"], start, stop) * 1e6,
        "out_cm_v": measure.window_average(time, (record["v(out_p)"] + record["v(out_m)"]) / 2, start, stop),
        "out_offset_mv": measure.window_average(time, differential(record, "v(out_p)", "v(out_m)"), start, stop) * 1e3,
        "ota_dc_mv": abs(measure.window_average(time, differential(record, ota_p, ota_m), start, stop)) * 1e3,
    }


def tone(folder, name, start):
    """Gain and THD over one 100 Hz period from start, for the trim bench's final run."""
    record = measure.read_record(folder / f"{name}.dat", ["v(src_p)", "v(src_m)", "v(out_p)", "v(out_m)", "v(xdut.settle)"])
    time = record["time"]
    released(record, start, start + 1 / SIGNAL)
    source = measure.tone_amplitude(time, differential(record, "v(src_p)", "v(src_m)"), SIGNAL, start)
    output = differential(record, "v(out_p)", "v(out_m)")
    return {
        "gain_db": measure.gain_db(measure.tone_amplitude(time, output, SIGNAL, start), source),
        "thd_db": measure.thd_db(time, output, SIGNAL, start),
    }


def ota_common_mode(folder, name, start):
    """200 Hz on the mean of the OTA outputs over the THD's 100 Hz period, in mV peak.

    The mean holds the chopped signal's square, so twice the signal frequency
    is where a nonlinear common-mode sense shows.
    """
    ota_p, ota_m = "v(xdut.xcore.ota_p)", "v(xdut.xcore.ota_m)"
    record = measure.read_record(folder / f"{name}.dat", [ota_p, ota_m, "v(xdut.settle)"])
    time = record["time"]
    released(record, start, start + 1 / SIGNAL)
    common = (record[ota_p] + record[ota_m]) / 2
    return measure.tone_amplitude(time, common, 2 * SIGNAL, start, periods=2) * 1e3


def fitted_gain(folder, name, start, stop):
    """100 Hz gain from a fit of the tone over start to stop, which may be shorter than a period."""
    record = measure.read_record(folder / f"{name}.dat", ["v(src_p)", "v(src_m)", "v(out_p)", "v(out_m)", "v(xdut.settle)"])
    time = record["time"]
    released(record, start, stop)
    source = measure.fitted_amplitude(time, differential(record, "v(src_p)", "v(src_m)"), SIGNAL, start, stop)
    output = measure.fitted_amplitude(time, differential(record, "v(out_p)", "v(out_m)"), SIGNAL, start, stop)
    return measure.gain_db(output, source)


def step_gains(record, slots, step, zero=ZERO, hold=HOLD):
    """Gain in dB of each slot (start time, code) from the +step and -step averages.

    Each slot holds zero input for zero seconds, then +step and -step for hold
    seconds each; the last chopping period of each step is averaged.
    """
    time, output = record["time"], differential(record, "v(out_p)", "v(out_m)")
    gains = []
    for start, _ in slots:
        plus, minus = start + zero + hold - CHOP_PERIOD, start + zero + 2 * hold - CHOP_PERIOD
        released(record, start + zero, start + zero + 2 * hold)
        high = measure.period_average(time, output, plus, CHOP_PERIOD)
        low = measure.period_average(time, output, minus, CHOP_PERIOD)
        gains.append(measure.gain_db(high - low, 2 * step) if high > low else math.nan)
    if not all(map(math.isfinite, gains)):
        raise MeasureError("the output did not follow the input step at some code")
    return gains


def codes(folder, step=0.5e-3, first=2e-3):
    """Trim step and span over the 16 codes, and the code-0 reading after the fall from 15."""
    record = measure.read_record(folder / "codes.dat", ["v(out_p)", "v(out_m)", "v(xdut.settle)"])
    slots = [(first + SLOT * code, code) for code in range(17)]
    gains = step_gains(record, slots, step)
    rising, again = gains[:16], gains[16]
    figures = {f"gain_db_code{code}": gain for code, gain in enumerate(rising)}
    figures["trim_step_db"] = max(abs(b - a) for a, b in zip(rising, rising[1:]))
    figures["trim_range_db"] = max(rising) - min(rising)
    figures["code0_after_fall_db"] = abs(again - rising[0])
    return figures


def offset(folder, step=0.5e-3):
    """Input-referred offset from the zero-input output and a DC step."""
    record = measure.read_record(folder / "offset.dat", ["v(out_p)", "v(out_m)", "v(xdut.settle)"])
    time, output = record["time"], differential(record, "v(out_p)", "v(out_m)")
    released(record, 2.5e-3, 4e-3)
    zero = measure.period_average(time, output, 2.5e-3, CHOP_PERIOD, 2)
    stepped = measure.period_average(time, output, 3.5e-3, CHOP_PERIOD, 2)
    return {"offset_uv": measure.input_offset(zero, stepped, step) * 1e6, "out_offset_mv": zero * 1e3}


def zin(folder, start=2.5e-3, source_resistance=100e3):
    """Differential input impedance at 100 Hz from the current in the source resistors."""
    record = measure.read_record(folder / "zin.dat", ["v(src_p)", "v(in_p)", "v(in_m)", "v(xdut.settle)"])
    time = record["time"]
    released(record, start, start + 1 / SIGNAL)
    current = (record["v(src_p)"] - record["v(in_p)"]) / source_resistance
    pins = measure.harmonics(time, differential(record, "v(in_p)", "v(in_m)"), SIGNAL, start)[0]
    flowing = measure.harmonics(time, current, SIGNAL, start)[0]
    if abs(flowing) == 0:
        raise MeasureError("no input current at 100 Hz")
    return {"zin_mohm": abs(pins / flowing) / 1e6}


def startup(folder, tolerance=5e-3):
    """Time after rst_n rises until every watched node stays within tolerance of its operating point.

    The record holds the operating-point values in its first row, written by
    the deck before the transient, and the transient after it. Each watched
    node is averaged over whole chopping periods so that chopper ripple does
    not count as unsettled.
    """
    record = measure.read_record(folder / "startup.dat", ["v(rst_n)"])
    reference = measure.read_record(folder / "startup_op.dat", least_rows=1)
    # an operating point has no time, so wrdata puts some vector in the scale column
    scale = next(iter(reference))
    watched = [name for name in reference if name not in (scale, "v(rst_n)")]
    if not watched:
        raise MeasureError("no watched node in the operating point record")
    missing = [name for name in watched if name not in record]
    if missing:
        raise MeasureError(f"transient lacks {', '.join(missing)}")
    time = record["time"]
    rising = np.flatnonzero(record["v(rst_n)"] > 0.5 * record["v(rst_n)"].max())
    if rising.size == 0:
        raise MeasureError("rst_n never rises")
    release = time[rising[0]]
    starts = np.arange(release, time[-1] - CHOP_PERIOD, CHOP_PERIOD)
    if starts.size < 4:
        raise MeasureError("too few chopping periods after reset")
    last_bad = release
    for name in watched:
        target = reference[name][0]
        for start in starts:
            if abs(measure.period_average(time, record[name], start, CHOP_PERIOD) - target) > tolerance:
                last_bad = max(last_bad, start + CHOP_PERIOD)
    if last_bad >= starts[-1]:
        last_bad = time[-1]
    return {"settle_ms": (last_bad - release) * 1e3}


BENCHES = {"channel": channel, "codes": codes, "offset": offset, "zin": zin, "startup": startup}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES or len(argv) > 2:
        print(f"usage: python -m luzpar.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
