# ----------------------------------------------------------------
# test_thresholds.py : staircases and trips of the comparator bench
# ----------------------------------------------------------------

import numpy as np
import pytest

from benches import rig, spice, thresholds

VDD = 1.2


def write_wave(path, steps, trips, garble=False, unresolved=None):
    """Comparator outputs as the deck saves them: each strobe's output pair high for its decision.

    The high comparator's UP rises above trips["high"], the low one's DN below trips["low"].
    """
    time = [0.0]
    rows = [[VDD, 0, 0, 0, 0]]
    for index, (name, level) in enumerate(steps):
        start = float(thresholds.step_start_ns(index))
        rise = start + float(thresholds.STROBE_RISE_NS)
        fall = start + float(thresholds.STROBE_FALL_NS)
        up = VDD * (level > trips["high"])
        dn = VDD * (level < trips["low"])
        resolved = [VDD, up, VDD - up, dn, VDD - dn]
        if index == unresolved:
            resolved = [VDD, 0, 0, 0, 0]
        for at, row in ((start, [VDD, 0, 0, 0, 0]), (rise + 2, resolved), (fall - 1, resolved),
                        (fall + 1, [VDD, 0, 0, 0, 0])):
            time.append(at * 1e-9)
            rows.append(row)
    lines = ["time v(vdd) v(up) v(upb) v(dn) v(dnb)"]
    lines += [f"{t:.12e} " + " ".join(f"{value:.6e}" for value in row) for t, row in zip(time, rows)]
    if garble:
        lines[5] = "1e-6 1.2 nan? 0 0 0"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------- staircases ----------------

def test_staircase_known_answer():
    assert thresholds.staircase(0.1, 0.11, 0.0025) == pytest.approx([0.1, 0.1025, 0.105, 0.1075, 0.11])


def test_staircase_that_does_not_fit_fails():
    with pytest.raises(ValueError):
        thresholds.staircase(0.1, 0.111, 0.0025)
    with pytest.raises(ValueError):
        thresholds.staircase(0.11, 0.1, 0.0025)


def test_coarse_staircases_straddle_plus_and_minus_a_quarter_reference():
    levels = thresholds.coarse_levels()
    assert thresholds.NOMINAL_V == pytest.approx({"high": 0.125, "low": -0.125})
    assert levels["high"][0] == pytest.approx(0.045) and levels["high"][-1] == pytest.approx(0.205)
    assert levels["low"][0] == pytest.approx(-0.205) and levels["low"][-1] == pytest.approx(-0.045)
    assert thresholds.FINE_STEP_V <= 0.25e-3


def test_inputs_carry_the_differential_level_about_vcm():
    steps = [("high", 0.12), ("high", 0.13), ("low", -0.13)]
    sides = {}
    for sign in (1, -1):
        text = thresholds.input_pwl(steps, sign)
        assert text.startswith("pwl(") and text.endswith(")")
        sides[sign] = [float(value) for value in text[4:-1].split()[1::2]]
    points = np.array(sides[1]) - np.array(sides[-1])
    assert points == pytest.approx([0.12, 0.12, 0.13, 0.13, -0.13])
    assert (np.array(sides[1]) + np.array(sides[-1])) / 2 == pytest.approx(rig.VCM_V)


def test_reading_lies_inside_the_strobe():
    for index in (0, 7):
        start = thresholds.step_start_ns(index)
        assert start + thresholds.STROBE_RISE_NS + 100 < thresholds.read_ns(index) < start + thresholds.STROBE_FALL_NS


# ---------------- decisions and trips ----------------

def test_decisions_and_thresholds_known_answer(tmp_path):
    brackets = {"high": (0.134, 0.1365), "low": (-0.1365, -0.134)}
    levels = {name: thresholds.staircase(*brackets[name], 0.00025) for name in thresholds.COMPARATORS}
    steps = thresholds.schedule(levels)
    path = write_wave(tmp_path / "fine.dat", steps, {"high": 0.1349, "low": -0.1351})
    found = thresholds.brackets(steps, thresholds.decisions(path, steps))
    assert found["high"] == pytest.approx((0.13475, 0.135))
    assert found["low"] == pytest.approx((-0.13525, -0.135))
    # the low threshold keeps its sign and is not halved or doubled
    assert thresholds.threshold(found["high"]) == pytest.approx(0.134875)
    assert thresholds.threshold(found["low"]) == pytest.approx(-0.135125)


def test_coarse_run_brackets_the_trip(tmp_path):
    steps = thresholds.schedule(thresholds.coarse_levels())
    path = write_wave(tmp_path / "coarse.dat", steps, {"high": 0.1312, "low": -0.1188})
    found = thresholds.brackets(steps, thresholds.decisions(path, steps))
    assert found["high"] == pytest.approx((0.13, 0.135))
    assert found["low"] == pytest.approx((-0.12, -0.115))
    assert all(len(levels) == 21 for levels in thresholds.fine_levels(found).values())


def test_trip_outside_the_staircase_fails(tmp_path):
    steps = thresholds.schedule(thresholds.coarse_levels())
    path = write_wave(tmp_path / "coarse.dat", steps, {"high": 0.3, "low": -0.125})
    with pytest.raises(spice.SpiceError, match="no trip"):
        thresholds.brackets(steps, thresholds.decisions(path, steps))


def test_unresolved_strobe_fails(tmp_path):
    steps = thresholds.schedule(thresholds.coarse_levels())
    path = write_wave(tmp_path / "coarse.dat", steps, {"high": 0.13, "low": -0.13}, unresolved=3)
    with pytest.raises(spice.SpiceError, match="unresolved"):
        thresholds.decisions(path, steps)


def test_garbled_or_missing_wave_fails(tmp_path):
    steps = thresholds.schedule(thresholds.coarse_levels())
    path = write_wave(tmp_path / "coarse.dat", steps, {"high": 0.13, "low": -0.13}, garble=True)
    with pytest.raises(spice.SpiceError):
        thresholds.decisions(path, steps)
    with pytest.raises(spice.SpiceError):
        thresholds.decisions(tmp_path / "none.dat", steps)


def test_decisions_must_rise_once():
    levels = [0.1, 0.2, 0.3, 0.4]
    assert thresholds.trip(levels, [-1, -1, 1, 1]) == (0.2, 0.3)
    with pytest.raises(spice.SpiceError):
        thresholds.trip(levels, [-1, 1, -1, 1])
    with pytest.raises(spice.SpiceError):
        thresholds.trip(levels, [1, 1, -1, -1])
    with pytest.raises(spice.SpiceError):
        thresholds.trip(levels, [-1, -1, -1, -1])
    with pytest.raises(ValueError):
        thresholds.trip(levels, [-1, 1])


def test_threshold_needs_one_fine_step():
    with pytest.raises(ValueError):
        thresholds.threshold((0.13, 0.135))


# ---------------- whole bench on a stand-in simulator ----------------

def test_estimates_from_stand_in_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    trips = {"high": 0.1331, "low": -0.1296}
    decks = []

    def run(deck, log, outputs):
        text = deck.read_text()
        decks.append(text)
        steps = thresholds.schedule(thresholds.coarse_levels() if "coarse" in deck.name else fine)
        write_wave(outputs[0], steps, trips)

    fine = {"high": thresholds.staircase(0.13, 0.135, 0.00025),
            "low": thresholds.staircase(-0.13, -0.125, 0.00025)}
    monkeypatch.setattr(spice, "run", run)
    high, low = thresholds.estimates(tmp_path / "run")
    assert high == pytest.approx(0.133125)
    assert low == pytest.approx(-0.129625)
    assert all(".option reltol=3e-5" in text and "tapn tapp strobe dnb dn" in text for text in decks)
