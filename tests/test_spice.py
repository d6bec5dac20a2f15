# ----------------------------------------------------------------
# test_spice.py : step-limit retries of the command benches
# ----------------------------------------------------------------
import pytest

from benches import spice


def fake_runs(monkeypatch, stops):
    seen = []

    def run(deck, log, outputs, costs=None):
        seen.append(open(deck).read())
        if costs is not None:
            costs.append(10.0 * len(seen))
        if len(seen) <= stops:
            log.write_text("stopped\n")
            raise spice.StepError("doAnalyses: TRAN:  Timestep too small; time = 7.74257e-06, timestep = 1e-20")

    monkeypatch.setattr(spice, "run", run)
    return seen


def test_second_limit_used_after_a_stop(tmp_path, monkeypatch):
    seen = fake_runs(monkeypatch, 1)
    assert spice.run_steps(lambda step: f".tran 2n 1u 0 {step}", tmp_path / "a.sp", tmp_path / "a.log", []) == 2
    assert seen == [".tran 2n 1u 0 10n", ".tran 2n 1u 0 7n"]


def test_every_limit_stopping_fails(tmp_path, monkeypatch):
    seen = fake_runs(monkeypatch, 99)
    with pytest.raises(spice.SpiceError):
        spice.run_steps(lambda step: f"x\n.tran 2n 1u 0 {step}", tmp_path / "a.sp", tmp_path / "a.log", [])
    assert len(seen) == len(spice.STEP_LIMITS) + 1
    assert all(".option" not in text for text in seen[:-1])


def test_last_attempt_tightens_the_charge_tolerance(tmp_path, monkeypatch):
    seen = fake_runs(monkeypatch, len(spice.STEP_LIMITS))
    attempts = spice.run_steps(lambda step: f"title\nr1 a 0 1\n.tran 2n 1u 0 {step}\n.end",
                               tmp_path / "a.sp", tmp_path / "a.log", [])
    assert attempts == len(spice.STEP_LIMITS) + 1
    assert seen[-1] == "title\nr1 a 0 1\n.option chgtol=1e-15\n.tran 2n 1u 0 4n\n.end"


def test_option_needs_a_tran_line():
    with pytest.raises(spice.SpiceError):
        spice.with_option("title\n.op\n.end", "chgtol=1e-15")


def test_other_errors_are_not_retried(tmp_path, monkeypatch):
    def run(deck, log, outputs, costs=None):
        raise spice.SpiceError("no such model")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="no such model"):
        spice.run_steps(lambda step: step, tmp_path / "a.sp", tmp_path / "a.log", [])


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.header()


def test_cpu_line_sums_children_and_names_the_corner(monkeypatch, capsys):
    class Usage:
        ru_utime = 12.25
        ru_stime = 0.5

    monkeypatch.setattr(spice.resource, "getrusage", lambda who: Usage)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    spice.print_cpu("16 conversions")
    assert capsys.readouterr().err == "cpu time of 16 conversions: 12.8 s at ss_hot\n"


def test_stopped_attempt_keeps_its_log_and_time(tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, 1)
    costs = []
    spice.run_steps(lambda step: f".tran 2n 1u 0 {step}", tmp_path / "a.sp", tmp_path / "a.log", [], costs)
    assert costs == [10.0, 20.0]
    assert (tmp_path / "a.log.attempt1").read_text() == "stopped\n"
    err = capsys.readouterr().err
    assert "stopped at 7.7426 us" in err
    assert "Timestep" not in err


RUSAGE = """Total iterations = 36100
Transient iterations = 35623
Transient timepoints = 8573
Accepted timepoints = 6506
Rejected timepoints = 2067
"""


def test_counts_read_from_rusage(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("noise\n" + RUSAGE)
    assert spice.counts(log) == {"timepoints": 8573, "rejected": 2067, "iterations": 35623}


def test_counts_missing_or_doubled_fail(tmp_path):
    log = tmp_path / "a.log"
    log.write_text(RUSAGE.replace("Rejected timepoints = 2067\n", ""))
    with pytest.raises(spice.SpiceError):
        spice.counts(log)
    log.write_text(RUSAGE + RUSAGE)
    with pytest.raises(spice.SpiceError):
        spice.counts(log)
    with pytest.raises(spice.SpiceError):
        spice.counts(tmp_path / "none.log")
