# ----------------------------------------------------------------------------
# bench_servo_tone.py   Tones that the servo loop adds, scaled integrator
# ----------------------------------------------------------------------------
"""Largest tone other than the signal with the servo on, 1 mVpp at 100 Hz.

The integrator's capacitor is scaled down so that the loop's corner moves
from about 0.3 Hz to about 6 Hz, which raises the loop's share of the
output at 100 Hz by about 26 dB. Whatever the loop adds, aliases from its
sampling or products of its nonlinearity, therefore shows far above what
the product gives. The run carries the tone alone, and the figure is read
over one 100 Hz period and again over one that starts 2 ms later, each with
the loop's slow settling drift fitted beside the tones.
"""

import math
import sys

import numpy as np

from luzpar import measure, post, simulate
from luzpar.measure import MeasureError
from luzpar.simulate import SimulationError

CODE = 8
SCALE = 0.05
SMALL = 0.5e-3             # differential peak of 1 mVpp
STARTS = (4.5e-3, 6.5e-3)
BINS = range(2, 11)        # 200 Hz to 1 kHz
DUT = "xdut in_p in_m out_p out_m clk rst_n dsl_en trim0 trim1 trim2 trim3 ibias vdd 0 luzpar"
SAVE = "v(src_p) v(src_m) v(out_p) v(out_m) v(xdut.settle)"


def deck(corner):
    return f"""{simulate.preamble(corner)}
.include "{simulate.ROOT / 'benches' / 'stimulus.spice'}"
.include "{simulate.ROOT / 'benches' / 'trim_code.spice'}"
.param reset_release = 20u
.param dsl_level = {{vdd}}
.param code = {CODE}
vin_p   src_p  0      sin({{vdd/2}} {SMALL / 2:g} 100 0 0 -90)
vin_m   src_m  0      sin({{vdd/2}} {-SMALL / 2:g} 100 0 0 -90)
rsrc_p  src_p  in_p   100k
rsrc_m  src_m  in_m   100k
{DUT} servo_cint_scale={SCALE:g}
.option abstol=1e-16
{simulate.channel_transient(STARTS[-1] + 1 / post.SIGNAL, "tone.dat", SAVE)}"""


def largest_tone_db(record, start):
    """Largest of the multiples BINS of 100 Hz over one signal period from start, against the signal.

    The scaled loop is still settling from the start of the run, which
    leaves a slow drift at the output whose leakage would read as tones in a
    plain DFT. The drift is fitted as a quadratic beside the tones, by least
    squares on a uniform grid.
    """
    time = record["time"]
    post.released(record, start, start + 1 / post.SIGNAL)
    output = post.differential(record, "v(out_p)", "v(out_m)")
    grid, samples = measure.resample(time, output, start, start + 1 / post.SIGNAL, 1 << 12)
    phase = 2 * np.pi * post.SIGNAL * (grid - start)
    span = (grid - start) * post.SIGNAL
    columns = [np.ones_like(grid), span, span ** 2]
    for index in (1, *BINS):
        columns += [np.sin(index * phase), np.cos(index * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    amplitude = {index: math.hypot(fit[3 + 2 * slot], fit[4 + 2 * slot]) for slot, index in enumerate((1, *BINS))}
    return 20 * math.log10(max(amplitude[index] for index in BINS) / amplitude[1])


def main():
    try:
        corner = simulate.corner_from_environment()
        simulate.run(corner, "tone", deck(corner))
        record = measure.read_record(corner.folder / "tone.dat", SAVE.split())
        tones = [largest_tone_db(record, start) for start in STARTS]
    except (SimulationError, MeasureError) as error:
        print(f"servo_tone: {error}", file=sys.stderr)
        return 1
    print(f"servo_tone_db = {max(tones):.2f}")
    print(f"servo_tone_later_db = {tones[1]:.2f}")
    print(f"servo_tone_window_shift_db = {abs(tones[1] - tones[0]):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
