# ----------------------------------------------------------------
# test_crossings.py : verdicts of the crossing-corner record
# ----------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "crossings_run", Path(__file__).resolve().parents[1] / "crossings" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

ROWS = {
    "settling_first_cycle": {"name": "settling_first_cycle", "max": 0.25},
    "codes_typical": {"name": "codes_typical", "max": 2, "corners": ["tt"]},
    "ota_current_ratio": {"name": "ota_current_ratio", "max": 0.55, "stretch": True},
}


def result(bench, corner, lines, code=0):
    return dict(bench=bench, corner=corner, code=code, text="".join(line + "\n" for line in lines),
                wall=1.0, cpu=1.0)


def test_met_row_passes_and_keeps_figures():
    lines = ["mdac_settle ss_hot: error_lsb=0.1295",
             "row settling_first_cycle, met on the schematic: 0.1295 LSB (at most 0.25) at ss_hot"]
    verdict, figures = run.verdicts(result("mdac_settle", "ss_hot", lines), ROWS)
    assert verdict == "settling_first_cycle PASS"
    assert figures == "error_lsb=0.1295"


def test_missed_row_fails():
    lines = ["mdac_settle ff_hot_low: error_lsb=0.31",
             "row settling_first_cycle, missed on the schematic: 0.31 LSB (at most 0.25) at ff_hot_low"]
    verdict, _ = run.verdicts(result("mdac_settle", "ff_hot_low", lines), ROWS)
    assert verdict == "settling_first_cycle FAIL"


def test_both_orders_of_a_pass_and_a_fail():
    met = "row settling_first_cycle, met on the schematic: 0.1 LSB (at most 0.25) at x"
    missed = "row codes_typical, missed on the schematic: 3 LSB (at most 2) at tt"
    for order in ([met, missed], [missed, met]):
        lines = ["convert tt: code_error_lsb=3"] + order
        verdict, _ = run.verdicts(result("convert", "tt", lines), ROWS)
        assert "settling_first_cycle PASS" in verdict
        assert "codes_typical FAIL" in verdict


def test_row_of_other_corners_is_not_judged():
    lines = ["convert ss_bcs: code_error_lsb=3",
             "row codes_typical, missed on the schematic: 3 LSB (at most 2) at ss_bcs"]
    verdict, _ = run.verdicts(result("convert", "ss_bcs", lines), ROWS)
    assert verdict == "codes_typical n/a"


def test_stretch_row_is_marked():
    lines = ["convert ss_hot: ota_current_ratio=0.63",
             "row ota_current_ratio, missed on the schematic: 0.63 (at most 0.55) at ss_hot"]
    verdict, _ = run.verdicts(result("convert", "ss_hot", lines), ROWS)
    assert verdict == "ota_current_ratio missed on the schematic (stretch)"


def test_missing_summary_is_a_crash():
    lines = ["Error: no operating point"]
    verdict, last = run.verdicts(result("ota_loop", "ff_wcs", lines, code=1), ROWS)
    assert verdict == "CRASHED (exit 1)"
    assert last == "Error: no operating point"


def test_empty_output_is_a_crash():
    verdict, last = run.verdicts(result("startup", "ss_cold", [], code=0), ROWS)
    assert verdict.startswith("CRASHED")
    assert last == "no output"


def test_failed_bench_without_rows_is_not_a_pass():
    lines = ["switch_ron ss_bcs: ron_kohm=4.1"]
    verdict, _ = run.verdicts(result("switch_ron", "ss_bcs", lines, code=1), ROWS)
    assert verdict == "FAILED (exit 1)"
    verdict, _ = run.verdicts(result("switch_ron", "ss_bcs", lines, code=0), ROWS)
    assert verdict == "no row"


def test_garbled_row_line_raises():
    lines = ["convert tt: code_error_lsb=1", "row codes_typical met"]
    with pytest.raises(ValueError):
        run.verdicts(result("convert", "tt", lines), ROWS)


def test_unknown_row_raises():
    lines = ["convert tt: code_error_lsb=1",
             "row output_cm, met on the schematic: 7 mV (at most 30) at tt"]
    with pytest.raises(KeyError):
        run.verdicts(result("convert", "tt", lines), ROWS)
