# ----------------------------------------------------------------
# test_fits.py : deck, stimulus and readings of the stage fits
# ----------------------------------------------------------------
import math

import pytest

from benches import fits, phases, settle, spice
from pincyc import model


def ideal_levels(vin, decisions):
    found, held = [], vin
    for decision in decisions:
        found.append(held)
        held = 2 * held - decision * fits.REFERENCE_V
    return found + [held]


# ---------------- stimulus ----------------

def test_no_input_mirrors_another():
    inputs = [vin for vin, _ in fits.STIMULI]
    assert len(inputs) >= 7
    for index, first in enumerate(inputs):
        for second in inputs[index + 1:]:
            assert abs(first + second) > 0.02 and abs(first - second) > 0.005


def test_levels_stay_in_range_and_clear_of_the_thresholds():
    assert [len(decisions) for vin, decisions in fits.STIMULI] == list(fits.LENGTHS)
    for vin, decisions in fits.STIMULI:
        levels = ideal_levels(vin, decisions)
        assert max(abs(level) for level in levels) <= 0.45
        for level in levels[:4]:
            assert abs(abs(level) - fits.THRESHOLD_V) >= 0.025 - 1e-9


def test_strobes_alternate_and_the_settled_conversion_strobes_late():
    assert fits.STROBES_NS[:4] == (355, 150, 355, 150)
    assert fits.STROBES_NS[fits.SETTLED] == 355
    assert len(fits.STROBES_NS) == len(fits.STIMULI)


@pytest.mark.parametrize("late, early", [(0.3e-3, 0.1e-3), (0.1e-3, 0.3e-3)])
def test_stimulus_fixes_every_term_of_every_set(late, early):
    from test_model import TERMS, kicks_of, measured
    conversions = [(vin, decisions, strobe == fits.EARLY_NS)
                   for (vin, decisions), strobe in zip(fits.STIMULI, fits.STROBES_NS)]
    kicks = kicks_of(late, early)
    fast = measured(conversions[:fits.SETTLED], TERMS, kicks)
    settled = measured(conversions[fits.SETTLED:], TERMS, {})
    found = model.fit_stages(dict.fromkeys(model.SETS, 1.0), fast, settled)
    for units, (slope, dac, offset, cubic) in TERMS.items():
        scale = 1.0 if units == 16 else slope - 1
        hold = model.hold_of(model.SET_OF_CYCLE.index(units) + 1)
        assert found[units].kick_v == pytest.approx(scale * kicks[hold, False], abs=1e-9), units
        assert found[units].kick_early_v == pytest.approx(scale * kicks[hold, True], abs=1e-9), units
        assert found[units].cubic == pytest.approx(cubic, abs=1e-6), units


# ---------------- schedule ----------------

def test_last_conversion_runs_at_half_the_clock_rate():
    timing = fits.Schedule()
    period = float(phases.PERIOD_NS)
    last = timing.last
    assert float(timing.start(2, last) - timing.start(1, last)) == pytest.approx(2 * period)
    assert float(timing.start(2, 0) - timing.start(1, 0)) == pytest.approx(period)
    # the R clock before the settled conversion still runs at 1.2 MHz
    assert float(timing.start(1, last) - timing.start(0, last)) == pytest.approx(period)
    start, end = timing.phase(3, "P2", last)
    assert float(end - start) == pytest.approx(period - 2 * phases.GAP_NS)
    length = fits.LENGTHS[last]
    assert fits.stop_ns(timing) == pytest.approx(float(timing.start(length + 1, last)) + period)


def test_conversions_follow_each_other_with_their_own_lengths():
    timing = fits.Schedule()
    period = phases.PERIOD_NS
    for conversion in range(1, timing.conversions):
        gap = timing.start(1, conversion) - timing.start(1, conversion - 1)
        assert gap == (fits.LENGTHS[conversion - 1] + 2) * period
    assert timing.stop_ns == timing.start(fits.LENGTHS[-1] + 3, timing.last)


def clipped(windows, until):
    return {name: [(start, min(end, until)) for start, end in spans if start < until]
            for name, spans in windows.items()}


def test_whole_conversions_draw_the_bench_phases():
    mine = fits.Schedule(strobes=(355, 355), lengths=(10, 10), slow=1)
    theirs = phases.Schedule(strobe_ns=355, conversions=2, preset=True)
    assert mine.windows() == theirs.windows()
    assert mine.clock_windows() == theirs.clock_windows()


@pytest.mark.parametrize("length", [4, 6])
def test_short_conversion_runs_as_a_whole_one_to_the_end_of_its_last_hold(length):
    mine = fits.Schedule(strobes=(150, 355), lengths=(length, 10), slow=1)
    theirs = phases.Schedule(strobe_ns=150, conversions=2, preset=True)
    until = theirs.phase(length + 1, "P1")[1]
    assert clipped(mine.windows(), until) == clipped(theirs.windows(), until)
    # then R, with every plate held and the unit set's A off its output
    reset = mine.phase(length + 1, "P2")[0]
    windows = mine.windows()
    assert any(start <= reset + 1 and end >= mine.start(length + 3) - 10 for start, end in windows["ORST"])
    assert not any(start <= reset + 5 <= end for start, end in windows["AOUT4"])


def test_strobe_windows_follow_each_conversion():
    timing = fits.Schedule()
    strobes = timing.windows()["STROBE"]
    assert len(strobes) == sum(length + 1 for length in fits.LENGTHS)
    index = 0
    for conversion, strobe in enumerate(fits.STROBES_NS):
        first = strobes[index][0]
        assert float(first - timing.start(1, conversion)) == pytest.approx(strobe)
        index += fits.LENGTHS[conversion] + 1


def test_strobe_outside_its_window_fails():
    with pytest.raises(ValueError):
        fits.Schedule(strobes=(355, 100, 355), lengths=(10, 10, 10))
    with pytest.raises(ValueError):
        fits.Schedule(strobes=(355, 150), lengths=(10, 3))


# ---------------- deck ----------------

@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def test_deck_has_the_comparators_and_their_strobe(corner):
    text = fits.deck(corner, "10n")
    assert "xhigh   vdd 0 cmpp cmpn tapp tapn strobe up  upb comparator" in text
    assert "xlow    vdd 0 cmpp cmpn tapn tapp strobe dnb dn  comparator" in text
    assert "\nvstrobe strobe_s 0 pwl(" in text
    assert "xcmpp1" not in text
    assert text.count("rusage all") == 1 and text.index("\nrun\n") < text.index("rusage all")


# ---------------- readings ----------------

def outputs_of(stimulus, value=lambda conversion, cycle: 0.1):
    return {(kind, conversion, cycle): value(conversion, cycle) for conversion in range(len(stimulus))
            for cycle in range(1, model.AMPLIFY_CYCLES + 1) for kind in settle.KINDS}


def test_cycles_sort_by_run_and_carry_both_decisions():
    stimulus = ((0.3, (1,) * 10), (0.2, (1,) * 10), (-0.3, (-1,) * 10))
    fast, settled = fits.cycles(outputs_of(stimulus), (0.13, -0.13), stimulus, (355, 150, 355))
    assert len(fast) == 20 and len(settled) == 10
    first = fast[0]
    assert (first.cycle, first.held, first.decision, first.own, first.early, first.after, first.after_own) == \
        (1, 0.3, 1, 1, False, 0.1, 0)
    assert fast[10].early and fast[11].held == 0.1 and fast[11].own == 0 and fast[11].cycle == 2
    assert settled[0].own == -1


def test_cycles_leave_out_doubtful_residues_and_stop_out_of_range():
    stimulus = ((0.132, (1,) * 10),) * 2
    values = outputs_of(stimulus, lambda conversion, cycle: 0.6 if cycle == 4 else -0.2)
    fast, settled = fits.cycles(values, (0.13, -0.13), stimulus, (355, 355))
    # cycle 1 holds 2 mV from the threshold and is left out, cycle 4 leaves the range
    assert [cycle.cycle for cycle in settled] == [2, 3]
    values[("hold", 0, 3)] = -0.128
    fast, settled = fits.cycles(values, (0.13, -0.13), stimulus, (355, 355))
    # an output 2 mV from the threshold leaves out its own cycle and the next
    assert [cycle.cycle for cycle in fast] == [2]
    values[("hold", 0, 2)] = math.nan
    with pytest.raises(ValueError):
        fits.cycles(values, (0.13, -0.13), stimulus, (355, 355))
