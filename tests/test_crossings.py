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


@pytest.mark.parametrize("bench, corner, row_line, expected", [
    ("mdac_settle", "ss_hot",
     "row settling_first_cycle, met on the schematic: 0.1295 LSB (at most 0.25) at ss_hot",
     "settling_first_cycle PASS"),
    ("mdac_settle", "ff_hot_low",
     "row settling_first_cycle, missed on the schematic: 0.31 LSB (at most 0.25) at ff_hot_low",
     "settling_first_cycle FAIL"),
    ("convert", "ss_bcs",
     "row codes_typical, missed on the schematic: 3 LSB (at most 2) at ss_bcs",
     "codes_typical n/a"),
    ("convert", "ss_hot",
     "row ota_current_ratio, missed on the schematic: 0.63 (at most 0.55) at ss_hot",
     "ota_current_ratio missed on the schematic (stretch)"),
])
def test_one_row(bench, corner, row_line, expected):
    lines = [f"{bench} {corner}: figure=1.5", row_line]
    verdict, figures = run.verdicts(result(bench, corner, lines), ROWS)
    assert verdict == expected
    assert figures == "figure=1.5"


def test_both_orders_of_a_pass_and_a_fail():
    met = "row settling_first_cycle, met on the schematic: 0.1 LSB (at most 0.25) at x"
    missed = "row codes_typical, missed on the schematic: 3 LSB (at most 2) at tt"
    for order in ([met, missed], [missed, met]):
        lines = ["convert tt: code_error_lsb=3"] + order
        verdict, _ = run.verdicts(result("convert", "tt", lines), ROWS)
        assert "settling_first_cycle PASS" in verdict
        assert "codes_typical FAIL" in verdict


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
