# ----------------------------------------------------------------
# swing.py : OTA output swing with 70 dB of gain
# ----------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_GAIN_DB = 70.0
COLUMNS = ("target_v", "outp_v", "outn_v", "gain_db")


class SwingError(Exception):
    pass


def read_table(path):
    """Targets, both outputs and the gain, as arrays sorted by target."""
    path = Path(path)
    if not path.is_file():
        raise SwingError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise SwingError(f"{path}: expected the header {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SwingError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise SwingError(f"{path}:{number}: expected {len(COLUMNS)} finite values")
        rows.append(values)
    if len(rows) < 3:
        raise SwingError(f"{path}: fewer than three points")
    data = np.array(rows)
    data = data[np.argsort(data[:, 0])]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SwingError(f"{path}: a target appears twice")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def crossing(inner, outer, gain_inner, gain_outer):
    """Output voltage where the gain falls through the bound between two points, linear in dB."""
    share = (gain_inner - MIN_GAIN_DB) / (gain_inner - gain_outer)
    return inner + share * (outer - inner)


def side_range(output, gain, centre):
    """Lowest and highest output around the centre point with the gain at or above the bound.

    The range is contiguous: it stops at the first point on either side that
    falls below the bound, with the edge interpolated between the two points.
    At the end of the sweep the edge is the last point.
    """
    if gain[centre] < MIN_GAIN_DB:
        raise SwingError(f"gain at the centre is {gain[centre]:.1f} dB, under {MIN_GAIN_DB:.0f} dB")
    ends = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(gain) and gain[index + direction] >= MIN_GAIN_DB:
            index += direction
        outer = index + direction
        if 0 <= outer < len(gain):
            ends.append(crossing(output[index], output[outer], gain[index], gain[outer]))
        else:
            ends.append(output[index])
    return min(ends), max(ends)


def swing(target, outp, outn, gain):
    """(low, high, centre gain): the range that both sides hold with the gain at or above the bound."""
    if not np.min(target) < 0 < np.max(target):
        raise SwingError("the targets do not span both signs of the differential output")
    centre = int(np.argmin(np.abs(target)))
    if np.max(gain) < MIN_GAIN_DB:
        raise SwingError(f"no point reaches {MIN_GAIN_DB:.0f} dB (best {np.max(gain):.1f} dB)")
    low_p, high_p = side_range(outp, gain, centre)
    low_n, high_n = side_range(outn, gain, centre)
    return max(low_p, low_n), min(high_p, high_n), gain[centre]


def check_log(path):
    """Fail on a transient operating point anywhere in the deck's log.

    ngspice falls back to the end of a short transient when every DC method
    fails, and says so only in a note. The deck checks its own op runs, but
    not the op that each AC run repeats.
    """
    path = Path(path)
    if not path.is_file():
        raise SwingError(f"{path}: missing")
    if "Transient op started" in path.read_text(errors="replace"):
        raise SwingError(f"{path}: an operating point came from a transient, not from a DC solution")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("swing: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        check_log(Path(folder) / "run.log")
        target, outp, outn, gain = read_table(Path(folder) / "swing.dat")
        low, high, centre_gain = swing(target, outp, outn, gain)
    except SwingError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1

    centre = int(np.argmin(np.abs(target)))
    print(f"# output common mode {(outp[centre] + outn[centre]) / 2:.4f} V at the centre")
    print(f"# sweep of outp {np.min(outp):.3f} to {np.max(outp):.3f} V, "
          f"gain {np.min(gain):.1f} to {np.max(gain):.1f} dB")
    if low <= max(np.min(outp), np.min(outn)) or high >= min(np.max(outp), np.max(outn)):
        print("# the range reaches the end of the sweep, so the figure there is a bound")
    print(f"swing_low_v = {low:.4f}")
    print(f"swing_high_v = {high:.4f}")
    print(f"gain_center_db = {centre_gain:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
