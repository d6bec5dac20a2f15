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
    decisions = [1] * sequence.DECISIONS
    for clock in range(1, sequence.CLOCKS + 1):
        levels = sequence.levels(clock, "p2", tmode=0b1011, decisions=decisions)
        expected = (0, 1, 0, 1) if clock == 2 else (1, 0, 1, 0) if clock <= sequence.DECISIONS else (0, 0, 0, 0)
        assert (levels["DECP"], levels["DECM"], levels["DACP"], levels["DACN"]) == expected, clock
    assert sequence.forced_decisions([1] * 11, 0b0100) == [0] + [1] * 10
    assert sequence.forced_decisions([0] * 11, 0b1001) == [0, 1] + [0] * 9
    assert sequence.forced_decisions([1] * 11, 0b1101) == [1] * 11


def test_register_loads_at_the_fall_of_clk():
    decisions = [1, -1] + [0] * 9
    held = [sequence.registered(2, state, decisions) for state in sequence.STATES]
    assert held == [1, 1, 1, -1, -1, -1]
    assert sequence.registered(1, "p1", decisions) == 0
    assert sequence.registered(sequence.CLOCKS, "p2", [1] * 11) == 0


def test_dac_selects_inside_p2_only():
    decisions = [-1] * sequence.DECISIONS
    for state in sequence.STATES:
        levels = sequence.levels(3, state, decisions=decisions)
        inside = state in ("p2e", "p2")
        assert (levels["DECP"], levels["DECM"]) == (0, 1)
        assert (levels["DACP"], levels["DACN"], levels["DACZ"]) == (0, int(inside), int(not inside)), state


def test_both_comparators_high_select_zero():
    decisions = [sequence.BOTH] * sequence.DECISIONS
    levels = sequence.levels(5, "p2", decisions=decisions)
    assert (levels["DECP"], levels["DECM"], levels["DACP"], levels["DACN"], levels["DACZ"]) == (1, 1, 0, 0, 1)
    assert sequence.adder_decisions(decisions, 0b0111) == [-1] + [0] * 10


@pytest.mark.parametrize("decisions", [[1] * 10, [1] * 10 + [3], [1] * 12])
def test_wrong_decisions_fail(decisions):
    with pytest.raises(ValueError):
        sequence.forced_decisions(decisions, 0)


def test_only_aout0_is_constant():
    assert sequence.constant_controls() == ("AOUT0",)


@pytest.mark.parametrize("clock, state", [(0, "p1"), (13, "p1"), (1, "p3")])
def test_outside_conversion_fails(clock, state):
    with pytest.raises(ValueError):
        sequence.levels(clock, state)


def test_tmode_out_of_range_fails():
    with pytest.raises(ValueError):
        sequence.trim_mode(16)
