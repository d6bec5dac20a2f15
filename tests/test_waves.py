# ----------------------------------------------------------------
# test_waves.py : window measurements on known signals
# ----------------------------------------------------------------
import numpy as np
import pytest

from benches import waves


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


@pytest.fixture
def square(tmp_path):
    # 1 us period, -10 uA for the first 250 ns, -2 uA after
    time = np.linspace(0, 4e-6, 4001)
    current = np.where((time % 1e-6) < 0.25e-6, -10e-6, -2e-6)
    logic = 1.2 * np.clip((time - 1.49e-6) / 20e-9, 0, 1)
    path = tmp_path / "wave.dat"
    write(path, ["time", "i(vvdd)", "v(decp)"], np.column_stack([time, current, logic]))
    return path


def test_average_of_square(square):
    wave = waves.read_wrdata(square, ["i(vvdd)"])
    found = waves.average(wave["time"], wave["i(vvdd)"], 0, 4e-6)
    assert found == pytest.approx(-4e-6, rel=2e-3)
    first = waves.average(wave["time"], wave["i(vvdd)"], 0, 0.25e-6)
    assert first == pytest.approx(-10e-6, rel=2e-2)


def test_window_outside_fails(square):
    wave = waves.read_wrdata(square, ["i(vvdd)"])
    with pytest.raises(waves.WaveError):
        waves.average(wave["time"], wave["i(vvdd)"], 1e-6, 5e-6)


def test_level_and_edge(square):
    wave = waves.read_wrdata(square, ["v(decp)"])
    assert waves.level(wave["time"], wave["v(decp)"], 1.4e-6, 1.2) == 0
    assert waves.level(wave["time"], wave["v(decp)"], 1.6e-6, 1.2) == 1
    with pytest.raises(waves.WaveError):
        waves.level(wave["time"], wave["v(decp)"], 1.5e-6, 1.2)


def test_missing_file_and_column(tmp_path, square):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "none.dat", ["v(decp)"])
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(square, ["v(decm)"])


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text("time v(decp)\n0 0\n1e-9 zz\n2e-9 1\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v(decp)"])
    path.write_text("time v(decp)\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ["v(decp)"])


def test_code_error_picks_worst_in_both_orders():
    assert waves.code_error([10, 20, 33], [10, 21, 30]) == 3
    assert waves.code_error([33, 20, 10], [30, 21, 10]) == 3
    assert waves.code_error([5, 9], [7, 9]) == 2
    with pytest.raises(ValueError):
        waves.code_error([1, 2], [1])
    with pytest.raises(ValueError):
        waves.code_error([], [])


def test_current_ratio():
    assert waves.current_ratio(4.2e-6, 10e-6) == pytest.approx(0.42)
    with pytest.raises(ValueError):
        waves.current_ratio(4.2e-6, 0.0)
    with pytest.raises(ValueError):
        waves.current_ratio(float("nan"), 10e-6)


# ---------------------------------------------------------------- minimum and common mode

def test_minimum_finds_dip_inside_window():
    time = np.linspace(0, 1e-6, 1001)
    value = 0.4 - 0.1 * np.exp(-((time - 0.3e-6) / 5e-9) ** 2)
    assert waves.minimum(time, value, 0.1e-6, 0.9e-6) == pytest.approx(0.3, abs=1e-4)
    # a window that stops before the dip sees only the flat part
    assert waves.minimum(time, value, 0.5e-6, 0.9e-6) == pytest.approx(0.4, abs=1e-6)


def test_minimum_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(waves.WaveError):
        waves.minimum(time, time, 0.5e-6, 2e-6)


def test_common_mode_error_signs_and_worst():
    time = np.linspace(0, 3e-6, 301)
    # common mode 20 mV low in the first microsecond, 5 mV high after it, with a differential part
    middle = np.where(time < 1e-6, 0.53, 0.555)
    difference = 0.2 * np.sin(time * 1e7)
    positive, negative = middle + difference / 2, middle - difference / 2
    found = waves.common_mode_error(time, positive, negative, [0.5e-6, 2e-6], 0.55)
    assert found == pytest.approx(0.020, abs=1e-9)
    assert waves.common_mode_error(time, positive, negative, [2e-6, 2.5e-6], 0.55) == pytest.approx(0.005, abs=1e-9)
    # the order of the instants does not change the worst
    assert waves.common_mode_error(time, positive, negative, [2e-6, 0.5e-6], 0.55) == pytest.approx(0.020, abs=1e-9)


def test_common_mode_error_needs_instants_inside():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(waves.WaveError):
        waves.common_mode_error(time, time, time, [], 0.55)
    with pytest.raises(waves.WaveError):
        waves.common_mode_error(time, time, time, [2e-6], 0.55)


def test_code_offset_sign():
    assert waves.code_offset([10, 12], [9, 9]) == pytest.approx(2.0)
    assert waves.code_offset([9, 9], [10, 12]) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        waves.code_offset([1], [])


# ---------------------------------------------------------------- control edges

def ramp_pulse(time, start, end, edge=1e-9, high=1.2):
    """A pulse with linear edges of the given length."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - end) / edge, 0, 1)
    return high * (rise - fall)


def test_crossings_at_mid_edge():
    time = np.linspace(0, 100e-9, 1001)
    value = ramp_pulse(time, 20e-9, 60e-9, edge=2e-9)
    found = waves.crossings(time, value, 0.6)
    assert found["rise"] == pytest.approx([21e-9], abs=1e-12)
    assert found["fall"] == pytest.approx([61e-9], abs=1e-12)


def test_pulses_leave_out_open_levels():
    time = np.linspace(0, 100e-9, 1001)
    value = ramp_pulse(time, 20e-9, 40e-9) + ramp_pulse(time, 80e-9, 200e-9)
    found = waves.pulses(time, value, 0.6)
    assert len(found) == 1
    assert found[0] == pytest.approx((20.5e-9, 40.5e-9), abs=1e-12)


def test_lead_of_summing_switch():
    # summing-node switches open 5 ns and 3 ns ahead of their top-plate switches
    assert waves.least_lead([100e-9, 297e-9], [105e-9, 300e-9]) == pytest.approx(3e-9)
    assert waves.least_lead([297e-9, 100e-9], [300e-9, 105e-9]) == pytest.approx(3e-9)


def test_late_summing_switch_gives_negative_lead():
    assert waves.least_lead([102e-9], [100e-9]) == pytest.approx(-2e-9)


def test_lead_without_edges_fails():
    with pytest.raises(waves.WaveError):
        waves.least_lead([], [100e-9])
    with pytest.raises(waves.WaveError):
        waves.least_lead([100e-9], [])


def test_gap_between_phase_groups():
    first = [(0.0, 400e-9), (833e-9, 1233e-9)]
    second = [(410e-9, 820e-9)]
    # 10 ns after the first group's fall, 13 ns before its next rise
    assert waves.least_gap(first, second, 833e-9) == pytest.approx(10e-9)
    assert waves.least_gap(second, first, 833e-9) == pytest.approx(10e-9)


def test_overlap_gives_negative_gap():
    assert waves.least_gap([(0.0, 400e-9)], [(398e-9, 800e-9)], 833e-9) == pytest.approx(-2e-9)


def test_held_levels_are_not_phase_pulses():
    held = [(0.0, 2000e-9)]
    with pytest.raises(waves.WaveError):
        waves.least_gap(held, [(410e-9, 820e-9)], 833e-9)
    assert waves.least_gap(held + [(0.0, 400e-9)], [(405e-9, 800e-9)], 833e-9) == pytest.approx(5e-9)
