# ----------------------------------------------------------------
# loop.py : phase margin of the OTA loops
# ----------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

SETS = (16, 8, 4, 2, 1)
PHASES = ("amp", "hold")
CASES = tuple(f"{phase}{units}" for phase in PHASES for units in SETS)
LOOPS = (("diff", "pm_deg"), ("cm", "cm_pm_deg"))


class LoopError(Exception):
    pass


class ShapeError(LoopError):
    """A loop gain read correctly whose shape gives no phase margin."""


def read_loop(path):
    """Frequency and complex loop gain from a wrdata file (frequency, real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # wrdata writes one header line of vector names
            if number == 1 and not rows:
                continue
            raise LoopError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: expected frequency, real, imaginary")
        rows.append(values)
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two points")
    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover frequency, at the last unity crossing.

    The margin is the angle between the gain at crossover and -1, counted
    along the way the phase has turned from the lowest frequency. A return
    ratio that is negative there (a positive loop closes inside the break and
    the broken system has a right-half-plane pole) is stable only if its
    phase turns up from 180 degrees, which is then the margin.
    """
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ShapeError("loop gain is zero at some frequency")
    if gain[0].real == 0 or abs(gain[0]) <= 1:
        raise ShapeError("loop gain is not above unity and real at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    inverted = gain[0].real < 0
    phase -= 360 * round((phase[0] - (180 if inverted else 0)) / 360)

    above = magnitude >= 1
    downs = np.flatnonzero(above[:-1] & ~above[1:])
    if len(downs) == 0:
        raise ShapeError("loop gain never falls through unity")
    index = downs[-1]

    # log-linear interpolation between the two points around the crossing
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    share = log_m[0] / (log_m[0] - log_m[1])
    crossover = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return (phase_at - 180.0 if inverted else 180.0 + phase_at), crossover


def low_frequency_gain_db(frequency, gain):
    """Loop gain in dB at the lowest frequency, with that frequency."""
    return 20 * math.log10(abs(gain[0])), frequency[0]


def worst(margins):
    """Smallest margin of a {case: margin} table, with its case."""
    if not margins:
        raise LoopError("no cases")
    case = min(margins, key=margins.get)
    return margins[case], case


def margins(folder, loop):
    """{case: (margin in degrees, crossover in Hz, low-frequency gain in dB, its frequency in Hz)}"""
    found = {}
    for case in CASES:
        path = Path(folder) / f"loop_{loop}_{case}.dat"
        try:
            frequency, gain = read_loop(path)
            found[case] = phase_margin(frequency, gain) + low_frequency_gain_db(frequency, gain)
        except LoopError as error:
            if str(error).startswith(str(path)):
                raise
            raise type(error)(f"{path}: {error}") from None
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Each loop is judged on its own, so a loop whose gain cannot give a
    # margin leaves its figure unprinted and its row unmet, not the other's.
    tables = {}
    for loop, _ in LOOPS:
        try:
            tables[loop] = margins(folder, loop)
        except ShapeError as error:
            print(f"loop: {loop}: {error}", file=sys.stderr)
        except LoopError as error:
            print(f"loop: {error}", file=sys.stderr)
            return 1

    for case in CASES:
        parts = []
        for loop, _ in LOOPS:
            if loop not in tables:
                continue
            margin, crossover, gain_db, low = tables[loop][case]
            parts.append(f"{loop} {margin:.1f} deg at {crossover / 1e6:.2f} MHz, "
                         f"{gain_db:.1f} dB at {low / 1e3:.0f} kHz")
        print(f"# {case}: " + "; ".join(parts))

    for loop, figure in LOOPS:
        if loop not in tables:
            print(f"# {loop}: no margin, {figure} not printed")
            continue
        value, case = worst({case: row[0] for case, row in tables[loop].items()})
        print(f"# worst {loop}: {case}")
        print(f"{figure} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
