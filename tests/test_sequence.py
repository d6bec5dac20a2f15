# ----------------------------------------------------------------
# test_sequence.py : model sequencer against the bench phases
# ----------------------------------------------------------------
import pytest

from benches import phases
from pincyc import sequence

CONVERSIONS = 2


def sample_ns(schedule, clock, state, conversion=0):
    """A time inside a phase state, clear of every 1 ns edge of the bench."""
    start = schedule.start(clock, conversion)
    half = schedule.half_ns
    return {
        "before_p1": start + 4,
        "p1e":       start + half / 2,
        "p1":        start + half - 7,
        "before_p2": start + half,
        "p2e":       start + half + half / 2,
        "p2":        start + 2 * half - 7,
    }[state]


def bench_levels(windows, time):
    return {name: int(any(start <= time <= end for start, end in windows[name]))
            for name in sequence.CONTROLS}


@pytest.fixture(scope="module")
def schedule():
    return phases.Schedule(conversions=CONVERSIONS)


@pytest.fixture(scope="module")
def windows(schedule):
    return schedule.windows()


def test_controls_match_bench():
    assert set(sequence.CONTROLS) == set(phases.CONTROLS) - {"P1", "P1B", "P2", "P2B", "STROBE"}
    assert sequence.LAST_AMPLIFY == phases.LAST_AMPLIFY and sequence.CLOCKS == phases.CLOCKS


@pytest.mark.parametrize("conversion", range(CONVERSIONS))
def test_every_phase_state_matches_bench(schedule, windows, conversion):
    for clock in range(1, sequence.CLOCKS + 1):
        for state in sequence.STATES:
            expected = bench_levels(windows, sample_ns(schedule, clock, state, conversion))
            found = {name: sequence.levels(clock, state)[name] for name in sequence.CONTROLS}
            wrong = sorted(name for name in expected if expected[name] != found[name])
            assert not wrong, (conversion, clock, state, wrong)


def test_reset_clocks_match_bench(schedule, windows):
    reset = sequence.reset_levels()
    for clock in range(1 - schedule.reset_clocks, 1):
        for state in sequence.STATES:
            expected = bench_levels(windows, sample_ns(schedule, clock, state))
            wrong = sorted(name for name in expected if expected[name] != reset[name])
            assert not wrong, (clock, state, wrong)


def test_forced_cycle_only():
    for clock in range(1, sequence.CLOCKS + 1):
        levels = sequence.levels(clock, "p2", tmode=0b1011)
        assert (levels["FORCE_EN"], levels["FORCE1"], levels["FORCE0"]) == ((1, 0, 1) if clock == 2 else (0, 0, 0))
    assert sequence.forced_decisions([1] * 11, 0b0100) == [0] + [1] * 10
    assert sequence.forced_decisions([0] * 11, 0b1001) == [0, 1] + [0] * 9
    assert sequence.forced_decisions([1] * 11, 0b1101) == [1] * 11


@pytest.mark.parametrize("clock, state", [(0, "p1"), (13, "p1"), (1, "p3")])
def test_outside_conversion_fails(clock, state):
    with pytest.raises(ValueError):
        sequence.levels(clock, state)


def test_tmode_out_of_range_fails():
    with pytest.raises(ValueError):
        sequence.trim_mode(16)
