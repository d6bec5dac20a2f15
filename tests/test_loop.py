# ----------------------------------------------------------------
# test_loop.py : phase margin of the OTA loop gains
# ----------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import loop


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def analytic_margin(dc_gain, pole1, pole2):
    """Crossover and phase margin of dc_gain / ((1 + s/p1)(1 + s/p2)), in Hz and degrees."""
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - dc_gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return margin, crossover


def write_loop(path, gain, frequency):
    lines = [" frequency         t                 t"]
    lines += [f" {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")


FREQUENCY = np.logspace(3, 9, 121)


def write_cases(folder, second_poles=None, loops=("diff", "cm")):
    """Two-pole loops in every file, the second pole chosen per case."""
    for name in loops:
        for case in loop.CASES:
            pole2 = (second_poles or {}).get(case, 30e6)
            gain = two_pole(FREQUENCY, 1000, 10e3, pole2)
            write_loop(folder / f"loop_{name}_{case}.dat", gain, FREQUENCY)


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = loop.main()
    return code, capsys.readouterr().out


# ---------------------------------------------------------------- known answer

def test_two_pole_margin_and_crossover(tmp_path):
    expected_margin, expected_crossover = analytic_margin(1000, 10e3, 10e6)
    frequency = np.logspace(3, 9, 601)
    write_loop(tmp_path / "loop.dat", two_pole(frequency, 1000, 10e3, 10e6), frequency)

    margin, crossover = loop.phase_margin(*loop.read_loop(tmp_path / "loop.dat"))

    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_two_pole_on_coarse_grid(tmp_path):
    expected_margin, _ = analytic_margin(300, 50e3, 20e6)
    write_loop(tmp_path / "loop.dat", two_pole(FREQUENCY, 300, 50e3, 20e6), FREQUENCY)
    margin, _ = loop.phase_margin(*loop.read_loop(tmp_path / "loop.dat"))
    assert margin == pytest.approx(expected_margin, abs=1.0)


def test_low_frequency_gain(tmp_path):
    write_loop(tmp_path / "loop.dat", two_pole(FREQUENCY, 1000, 10e3, 10e6), FREQUENCY)
    gain_db, at = loop.low_frequency_gain_db(*loop.read_loop(tmp_path / "loop.dat"))
    # 1000 less the first pole's 0.04 dB at 1 kHz
    assert gain_db == pytest.approx(59.957, abs=0.01)
    assert at == pytest.approx(1e3)


def test_positive_feedback_gives_no_margin(tmp_path):
    write_loop(tmp_path / "loop.dat", -two_pole(FREQUENCY, 1000, 10e3, 10e6), FREQUENCY)
    margin, _ = loop.phase_margin(*loop.read_loop(tmp_path / "loop.dat"))
    assert margin < 0


# ---------------------------------------------------------------- worst case

@pytest.mark.parametrize("low_case, high_case", [("amp16", "hold1"), ("hold1", "amp16")])
def test_worst_of_cases(tmp_path, monkeypatch, capsys, low_case, high_case):
    write_cases(tmp_path, {low_case: 5e6, high_case: 100e6})
    code, out = run_main(tmp_path, monkeypatch, capsys)

    expected, _ = analytic_margin(1000, 10e3, 5e6)
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["pm_deg"]) == pytest.approx(expected, abs=0.5)
    assert float(figures["cm_pm_deg"]) == pytest.approx(expected, abs=0.5)


def test_one_line_per_case(tmp_path, monkeypatch, capsys):
    write_cases(tmp_path, {"amp2": 5e6})
    for case in loop.CASES:
        gain = two_pole(FREQUENCY, 300 if case == "amp2" else 1000, 10e3, 5e6 if case == "hold8" else 50e6)
        write_loop(tmp_path / f"loop_cm_{case}.dat", gain, FREQUENCY)
    code, out = run_main(tmp_path, monkeypatch, capsys)

    assert code == 0
    lines = {line.split(":")[0][2:]: line for line in out.splitlines() if line.startswith("# ") and "deg" in line}
    assert sorted(lines) == sorted(loop.CASES)
    diff_margin, diff_crossover = analytic_margin(1000, 10e3, 5e6)
    cm_margin, cm_crossover = analytic_margin(300, 10e3, 50e6)
    diff_part, cm_part = lines["amp2"].split("; ")
    assert diff_part.startswith("# amp2: diff ")
    assert cm_part.startswith("cm ")
    numbers = [float(word) for word in diff_part.replace(",", "").split() if word[0].isdigit()]
    assert numbers[0] == pytest.approx(diff_margin, abs=0.5)
    assert numbers[1] == pytest.approx(diff_crossover / 1e6, rel=0.02)
    assert numbers[2] == pytest.approx(59.96, abs=0.05)
    numbers = [float(word) for word in cm_part.replace(",", "").split() if word[0].isdigit()]
    assert numbers[0] == pytest.approx(cm_margin, abs=0.5)
    assert numbers[1] == pytest.approx(cm_crossover / 1e6, rel=0.02)
    assert numbers[2] == pytest.approx(49.50, abs=0.05)
    assert "# worst diff: amp2" in out
    assert "# worst cm: hold8" in out


def test_worst_table_order():
    assert loop.worst({"amp16": 70.0, "amp1": 65.0}) == (65.0, "amp1")
    assert loop.worst({"amp16": 65.0, "amp1": 70.0}) == (65.0, "amp16")


def test_loops_judged_apart(tmp_path, monkeypatch, capsys):
    write_cases(tmp_path, loops=("diff",))
    for case in loop.CASES:
        gain = two_pole(FREQUENCY, 1000, 10e3, 5e6 if case == "hold4" else 50e6)
        write_loop(tmp_path / f"loop_cm_{case}.dat", gain, FREQUENCY)
    code, out = run_main(tmp_path, monkeypatch, capsys)

    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert code == 0
    assert float(figures["pm_deg"]) == pytest.approx(analytic_margin(1000, 10e3, 30e6)[0], abs=0.5)
    assert float(figures["cm_pm_deg"]) == pytest.approx(analytic_margin(1000, 10e3, 5e6)[0], abs=0.5)


# ---------------------------------------------------------------- failures

def assert_fails(folder, monkeypatch, capsys):
    code, out = run_main(folder, monkeypatch, capsys)
    assert code != 0
    assert "pm_deg" not in out


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_cases(tmp_path)
    (tmp_path / "loop_cm_hold2.dat").unlink()
    assert_fails(tmp_path, monkeypatch, capsys)


def test_empty_file_fails(tmp_path, monkeypatch, capsys):
    write_cases(tmp_path)
    (tmp_path / "loop_diff_amp8.dat").write_text("")
    assert_fails(tmp_path, monkeypatch, capsys)


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write_cases(tmp_path)
    path = tmp_path / "loop_diff_amp1.dat"
    lines = path.read_text().splitlines()
    lines[40] = " 1.0e+05 nonsense 3.0"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, monkeypatch, capsys)


def test_short_rows_fail(tmp_path, monkeypatch, capsys):
    write_cases(tmp_path)
    path = tmp_path / "loop_cm_amp16.dat"
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in path.read_text().splitlines()) + "\n")
    assert_fails(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("dc_gain", [0.5, 1e9])
def test_no_unity_crossing_fails(tmp_path, monkeypatch, capsys, dc_gain):
    write_cases(tmp_path)
    # 0.5 stays below unity, 1e9 with these poles is still above it at 1 GHz
    gain = two_pole(FREQUENCY, dc_gain, 10e3, 30e6)
    write_loop(tmp_path / "loop_diff_hold4.dat", gain, FREQUENCY)
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert "pm_deg = " not in out.replace("cm_pm_deg = ", "")
    assert "cm_pm_deg = " in out


def inverted_loop(frequency, dc_gain, right_pole, pole):
    """-A / ((1 - s/p1)(1 + s/p2)): a broken system with a right-half-plane pole."""
    s = 1j * frequency
    return -dc_gain / ((1 - s / right_pole) * (1 + s / pole))


def test_inverted_loop_margin_known_answer(tmp_path):
    frequency = np.logspace(3, 9, 601)
    gain = inverted_loop(frequency, 300, 20e3, 8e6)
    write_loop(tmp_path / "loop.dat", gain, frequency)
    margin, crossover = loop.phase_margin(*loop.read_loop(tmp_path / "loop.dat"))
    # |T| = 1 where 300^2 = (1 + (f/p1)^2)(1 + (f/p2)^2)
    expected = math.degrees(math.atan(crossover / 20e3) - math.atan(crossover / 8e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 40 < margin < 80


def test_inverted_loop_turning_the_wrong_way_has_negative_margin(tmp_path):
    frequency = np.logspace(3, 9, 601)
    # a left-half-plane pole turns the phase down from 180 degrees: no encirclement of -1
    gain = -two_pole(frequency, 300, 20e3, 8e6)
    write_loop(tmp_path / "loop.dat", gain, frequency)
    margin, _ = loop.phase_margin(*loop.read_loop(tmp_path / "loop.dat"))
    assert margin < 0


def test_gain_below_unity_at_low_frequency_leaves_only_the_other_figure(tmp_path, monkeypatch, capsys):
    write_cases(tmp_path, loops=("diff",))
    for case in loop.CASES:
        write_loop(tmp_path / f"loop_cm_{case}.dat", two_pole(FREQUENCY, 0.5, 10e3, 30e6), FREQUENCY)
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert "pm_deg = " in out
    assert "cm_pm_deg = " not in out


def test_no_loop_at_all_fails(tmp_path, monkeypatch, capsys):
    code, out = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "pm_deg" not in out
