# ----------------------------------------------------------------
# waves.py : waveform reading and window measurements
# ----------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: holds no waveform")
    header = lines[0].split()
    if header[0] != "time":
        raise WaveError(f"{path}: first column is {header[0]!r}, not time")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: garbled line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise WaveError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise WaveError(f"{path}: non-finite values or time running backwards")
    found = {"time": rows[:, 0]}
    for name in names:
        if name not in header:
            raise WaveError(f"{path}: no column {name!r} (has {header})")
        found[name] = rows[:, header.index(name)]
    return found


def average(time, value, start, end):
    """Time average over [start, end] by the trapezoid rule."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"window {start:g} to {end:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start))


def level(time, value, at, high):
    """Logic level at one instant; a node between 20% and 80% of the swing is an error."""
    if not time[0] <= at <= time[-1]:
        raise WaveError(f"sample at {at:g} s lies outside the waveform")
    volts = float(np.interp(at, time, value))
    if volts > 0.8 * high:
        return 1
    if volts < 0.2 * high:
        return 0
    raise WaveError(f"{volts:.3f} V at {at:g} s is no logic level for {high:g} V")


def code_error(codes, ideal):
    """Largest |code - ideal| over matched lists."""
    if not codes or len(codes) != len(ideal):
        raise ValueError(f"{len(codes)} codes against {len(ideal)} ideal codes")
    return max(abs(a - b) for a, b in zip(codes, ideal))


def current_ratio(average_current, first_cycle_current):
    """Average OTA current over a conversion over that of its first cycle."""
    if not (math.isfinite(average_current) and math.isfinite(first_cycle_current)) or first_cycle_current <= 0:
        raise ValueError(f"first-cycle current {first_cycle_current!r} A is not a positive current")
    return average_current / first_cycle_current


def minimum(time, value, start, end):
    """Lowest value over [start, end], the interpolated ends included."""
    if not time[0] <= start < end <= time[-1]:
        raise WaveError(f"window {start:g} to {end:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < end)
    ends = np.interp([start, end], time, value)
    return float(min(np.min(value[inside], initial=np.inf), ends.min()))


def common_mode_error(time, positive, negative, instants, reference):
    """Largest |(positive + negative)/2 - reference| over the sampling instants."""
    if len(instants) == 0:
        raise WaveError("no sampling instants")
    if min(instants) < time[0] or max(instants) > time[-1]:
        raise WaveError("a sampling instant lies outside the waveform")
    middle = (np.interp(instants, time, positive) + np.interp(instants, time, negative)) / 2
    return float(np.max(np.abs(middle - reference)))


def code_offset(codes, ideal):
    """Mean of code - ideal over matched lists, in LSB."""
    if not codes or len(codes) != len(ideal):
        raise ValueError(f"{len(codes)} codes against {len(ideal)} ideal codes")
    return sum(a - b for a, b in zip(codes, ideal)) / len(codes)


# ---------------------------------------------------------------- control edges

def crossings(time, value, threshold):
    """Rising and falling crossings of a threshold, each interpolated between time points."""
    above = value > threshold
    found = {"rise": [], "fall": []}
    for k in np.flatnonzero(above[1:] != above[:-1]):
        t = time[k] + (threshold - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
        found["rise" if above[k + 1] else "fall"].append(float(t))
    return found


def pulses(time, value, threshold):
    """High intervals that start and end inside the waveform."""
    edges = crossings(time, value, threshold)
    found = []
    for start in edges["rise"]:
        ends = [t for t in edges["fall"] if t > start]
        if ends:
            found.append((start, ends[0]))
    return found


def least_lead(summing_falls, top_falls):
    """Least lead of a summing-node switch's opening over its top-plate switch's, in s.

    Each opening of a top-plate switch is paired with the nearest opening of its
    summing-node switch; a summing-node switch that opens later gives a negative lead.
    """
    if not top_falls:
        raise WaveError("no top-plate switch opened")
    if not summing_falls:
        raise WaveError("no summing-node switch opened")
    leads = []
    for top in top_falls:
        nearest = min(summing_falls, key=lambda t: abs(t - top))
        leads.append(top - nearest)
    return min(leads)


def least_gap(first, second, longest):
    """Least separation between a pulse of one group and a pulse of the other, in s.

    Levels held longer than one clock (a left piece's hold, B in feedback) are
    not phase pulses and are passed over; an overlap gives a negative gap.
    """
    first = [p for p in first if p[1] - p[0] < longest]
    second = [p for p in second if p[1] - p[0] < longest]
    if not first or not second:
        raise WaveError("a group of phase-gated controls has no pulse")
    return min(max(b[0] - a[1], a[0] - b[1]) for a in first for b in second)
