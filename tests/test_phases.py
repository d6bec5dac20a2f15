# ----------------------------------------------------------------
# test_phases.py : bench phase schedule
# ----------------------------------------------------------------
import pytest

from benches import phases


def overlaps(a, b):
    return [(x, y) for x in a for y in b if x[0] < y[1] and y[0] < x[1]]


@pytest.fixture
def windows():
    return phases.Schedule().windows()


def test_phases_never_overlap(windows):
    assert not overlaps(windows["P1"], windows["P2"])
    assert not overlaps(windows["P1"], windows["P1B"])
    gaps = sorted(windows["P1"] + windows["P2"])
    assert all(b[0] - a[1] >= 10 for a, b in zip(gaps, gaps[1:]))


def test_each_top_plate_has_one_driver(windows):
    for j in range(phases.PIECES):
        tops = [windows[f"{name}{j}"] for name in ("AOUT", "ADAC", "AHLD")] + [windows["SIN"]]
        for a in range(len(tops)):
            for b in range(a + 1, len(tops)):
                assert not overlaps(tops[a], tops[b]), (j, a, b)
        feedback_tops = [windows[f"{name}{j}"] for name in ("BOUT", "BHLD")] + [windows["SIN"]]
        for a in range(len(feedback_tops)):
            for b in range(a + 1, len(feedback_tops)):
                assert not overlaps(feedback_tops[a], feedback_tops[b]), (j, a, b)


def test_summing_switch_opens_before_top(windows):
    # B piece 1 (4 units) leaves after A2: SUM at P2E's fall, top 5 ns later at P2's fall
    schedule = phases.Schedule()
    sum_end = max(end for start, end in windows["BSUM1"] if start < schedule.start(3))
    top_end = max(end for start, end in windows["BOUT1"])
    assert top_end - sum_end == phases.EARLY_NS
    assert top_end == schedule.phase(2, "P2")[1]


def test_strobe_before_clock_fall(windows):
    schedule = phases.Schedule(strobe_ns=355)
    first = windows["STROBE"][0]
    assert first[0] == schedule.start(1) + 355
    assert first[0] < schedule.start(1) + phases.HALF_NS < first[1]
    assert len(windows["STROBE"]) == 11


@pytest.mark.parametrize("strobe", [149, 356])
def test_strobe_outside_range_fails(strobe):
    with pytest.raises(ValueError):
        phases.Schedule(strobe_ns=strobe)


def test_pwl_rises_at_window_start():
    text = phases.pwl([(100, 200)])
    assert text.startswith("0.0000n 0 100.0000n 0 101.0000n {vdd} 200.0000n {vdd} 201.0000n 0")


def test_preset_overlaps_only_at_start():
    windows = phases.Schedule(preset=True).windows()
    together = overlaps(windows["P1"], windows["P2"])
    assert together == [((0, windows["P1"][0][1]), (0, phases.PRESET_NS))]
    assert windows["P2B"][0][0] == phases.PRESET_NS + phases.EDGE_NS


def test_rise_points_lie_on_the_edge():
    found = phases.pwl([(100, 200)], rise_points=4).split()
    times = [float(word[:-1]) for word in found[0::2]]
    assert times == [0, 100, 100.2, 100.4, 100.6, 100.8, 101, 200, 201]
    assert found[1::2][2:6] == ["{0.2000*vdd}", "{0.4000*vdd}", "{0.6000*vdd}", "{0.8000*vdd}"]
    # no extra points on the falling edge
    assert found[-4:] == ["200.0000n", "{vdd}", "201.0000n", "0"]


def test_no_rise_points_by_default():
    assert phases.pwl([(100, 200)]) == "0.0000n 0 100.0000n 0 101.0000n {vdd} 200.0000n {vdd} 201.0000n 0"
