# ----------------------------------------------------------------------------
# trim.py   Production gain-trim procedure
# ----------------------------------------------------------------------------
"""Choose the gain-trim code of one part from a few gain readings.

A tester calls choose_code() with a function that sets a list of codes in
turn, reads the channel gain at each, and returns {code: gain in dB}. The
procedure reads three codes spread over the range, predicts the code nearest
the target from them, then reads the prediction and its two neighbours together,
walks further only if the target lies beyond them, and keeps the read code
whose gain is nearest the target. Only read gains decide the result.

From the command line it picks a code from readings already taken:

    python -m luzpar.trim readings.csv [--target 48]

where each line of readings.csv is "code,gain_db", after an optional header
line of those two words. A code outside 0 to 15, a code read twice or a gain
outside 30 dB to 60 dB is refused with its line number.
"""

import argparse
import dataclasses
import math
import sys

CODES = range(16)
FIRST_READS = (15, 8, 0)
TARGET_DB = 48.0
HEADER = ("code", "gain_db")
# a reading outside this is a typing or tester fault, never a channel gain
PLAUSIBLE_DB = (30.0, 60.0)


class TrimError(RuntimeError):
    """A reading is missing or unusable, so no code is chosen."""


@dataclasses.dataclass
class TrimResult:
    code: int
    gain_db: float
    readings: dict


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

def choose_code(read_gains, target_db=TARGET_DB, first_reads=FIRST_READS, most_reads=7):
    """Run the trim on a part and return a TrimResult.

    read_gains(codes) must return {code: gain_db} for every code asked. The
    first reads go from the top code down, so that the part also sees a falling
    code.
    """
    readings = {}

    def read(codes):
        codes = [code for code in codes if code not in readings]
        if not codes:
            return
        if len(readings) + len(codes) > most_reads:
            raise TrimError(f"more than {most_reads} reads needed")
        for code in codes:
            if code not in CODES:
                raise TrimError(f"code {code} is outside 0 to 15")
        answer = read_gains(list(codes))
        for code in codes:
            gain = answer.get(code) if isinstance(answer, dict) else None
            if not isinstance(gain, (int, float)) or not math.isfinite(gain):
                raise TrimError(f"no usable gain reading at code {code}")
            readings[code] = float(gain)

    read(first_reads)
    predicted = min(CODES, key=lambda code: (abs(_interpolate(readings, code) - target_db), code))

    # the prediction and both neighbours in one setting of the part
    read([code for code in (predicted - 1, predicted, predicted + 1) if code in CODES])
    best = min((code for code in (predicted - 1, predicted, predicted + 1) if code in readings),
               key=lambda code: (abs(readings[code] - target_db), code))

    # walk on while a further neighbour reads closer
    step = _direction(readings, target_db, best)
    while step:
        neighbour = best + step
        if neighbour not in CODES:
            break
        read([neighbour])
        if abs(readings[neighbour] - target_db) >= abs(readings[best] - target_db):
            break
        best = neighbour
    return TrimResult(best, readings[best], dict(readings))


def _interpolate(readings, code):
    """Gain at code, linear between the read codes and held flat beyond them."""
    codes = sorted(readings)
    if code <= codes[0]:
        return readings[codes[0]]
    if code >= codes[-1]:
        return readings[codes[-1]]
    for low, high in zip(codes, codes[1:]):
        if low <= code <= high:
            share = (code - low) / (high - low)
            return readings[low] + share * (readings[high] - readings[low])
    raise TrimError(f"code {code} lies between no readings")


def _direction(readings, target_db, code):
    """+1 or -1 for the neighbour that should move the gain towards the target, 0 at a match."""
    error = readings[code] - target_db
    if error == 0:
        return 0
    codes = sorted(readings)
    slope = readings[codes[-1]] - readings[codes[0]]
    if slope == 0:
        return 0
    return 1 if (error < 0) == (slope > 0) else -1


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def read_file(path):
    """{code: gain_db} from a file of "code,gain_db" lines, with an optional header line."""
    readings = {}
    first_lines = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = [word.strip() for word in line.split(",")]
        if not readings and not first_lines and [word.lower() for word in words] == list(HEADER):
            continue
        where = f"{path} line {number}"
        if len(words) != 2:
            raise TrimError(f"{where}: expected a code and a gain in dB separated by a comma, got {line!r}")
        try:
            code = int(words[0])
        except ValueError:
            raise TrimError(f"{where}: the code {words[0]!r} is not a whole number") from None
        try:
            gain = float(words[1])
        except ValueError:
            raise TrimError(f"{where}: the gain {words[1]!r} is not a number") from None
        if code not in CODES:
            raise TrimError(f"{where}: code {code} is outside 0 to 15")
        if code in first_lines:
            raise TrimError(f"{where}: code {code} was already read on line {first_lines[code]}")
        if not PLAUSIBLE_DB[0] <= gain <= PLAUSIBLE_DB[1]:
            raise TrimError(f"{where}: a gain of {words[1]} dB at code {code} is outside the plausible "
                            f"{PLAUSIBLE_DB[0]:g} dB to {PLAUSIBLE_DB[1]:g} dB")
        readings[code] = gain
        first_lines[code] = number
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m luzpar.trim", description="Choose the gain-trim code from readings.")
    parser.add_argument("readings", help="file of code,gain_db lines")
    parser.add_argument("--target", type=float, default=TARGET_DB, help="target gain in dB")
    arguments = parser.parse_args(argv)
    try:
        taken = read_file(arguments.readings)
        result = choose_code(lambda codes: {code: taken.get(code) for code in codes}, arguments.target)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"gain_db = {result.gain_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
