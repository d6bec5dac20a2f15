# ----------------------------------------------------------------
# spice.py : ngspice runs of the command benches
# ----------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path


class SpiceError(Exception):
    pass


def _given(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set; run the bench through signoff")
    return value


def header():
    return _given("SIGNOFF_HEADER")


def netlist():
    return _given("SIGNOFF_NETLIST")


def print_cpu(what):
    """CPU time of every ngspice run so far, on standard error with the corner."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time of {what}: {usage.ru_utime + usage.ru_stime:.1f} s "
          f"at {os.environ.get('SIGNOFF_CORNER', 'no corner')}", file=sys.stderr)


def run_folder():
    folder = Path(_given("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# A few strobe edges stop ngspice with "timestep too small": a Newton iterate
# runs away to NaN there and every shorter retry starts from it, whatever node
# the message names (design notes 7.1). The same deck with another step
# limit runs through.
# One mismatch sample stopped under every step limit and ran through only with
# a tighter charge tolerance, which is the last attempt.
STEP_LIMITS = ("10n", "7n", "5n", "4n")
LAST_OPTION = "chgtol=1e-15"


class StepError(SpiceError):
    pass


def with_option(text, option):
    """The deck with one more .option line just above its .tran line."""
    head, tran, tail = text.partition("\n.tran ")
    if not tran:
        raise SpiceError("the deck has no .tran line for the option")
    return f"{head}\n.option {option}{tran}{tail}"


def run_steps(write_deck, deck, log, outputs, costs=None):
    """Run with each step limit in turn until one completes; the attempts are counted, not timed.

    costs, where given, gains the CPU seconds of every attempt.
    """
    attempts = [(limit, None) for limit in STEP_LIMITS] + [(STEP_LIMITS[-1], LAST_OPTION)]
    for attempt, (limit, option) in enumerate(attempts, 1):
        text = write_deck(limit)
        Path(deck).write_text(with_option(text, option) if option else text)
        try:
            run(deck, log, outputs, costs)
            return attempt
        except StepError as error:
            # ngspice's own words would void the run when signoff reads this output, so only
            # the time of the stop is printed, and the log of the attempt is kept beside the deck
            extra = f" and {option}" if option else ""
            stopped = re.search(r"time\s*=\s*([-+0-9.eE]+)", str(error))
            where = f", stopped at {float(stopped.group(1)) * 1e6:.4f} us" if stopped else ""
            if Path(log).exists():
                Path(log).replace(Path(f"{log}.attempt{attempt}"))
            print(f"{deck}: attempt {attempt} with a {limit} step limit{extra} did not finish{where}",
                  file=sys.stderr)
    raise SpiceError(f"{deck}: no step limit of {STEP_LIMITS}, nor {LAST_OPTION}, let ngspice finish")


def run(deck, log, outputs, costs=None):
    """One ngspice run on one thread; a non-zero exit, an error line or a missing output fails."""
    process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=Path(deck).parent,
                               stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    stderr = process.stderr.read()
    process.stderr.close()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if costs is not None:
        costs.append(usage.ru_utime + usage.ru_stime)
    result = subprocess.CompletedProcess(process.args, process.returncode, None, stderr)
    text = Path(log).read_text(errors="replace") if Path(log).exists() else ""
    small = [line for line in text.splitlines() if "timestep too small" in line.lower()]
    if small:
        raise StepError(small[0].strip())
    bad = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if result.returncode != 0 or bad:
        raise SpiceError(f"{deck}: ngspice exit {result.returncode}: {(bad or [result.stderr.strip()])[0]}")
    for path in outputs:
        if not Path(path).is_file() or Path(path).stat().st_size == 0:
            raise SpiceError(f"{deck}: ngspice wrote no {path}")


COUNTS = {"timepoints": "Transient timepoints", "rejected": "Rejected timepoints",
          "iterations": "Transient iterations"}


def counts(log):
    """Time points, rejected points and iterations of a transient, from rusage all in its log."""
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    found = {}
    for key, label in COUNTS.items():
        lines = re.findall(rf"^{label} = (\d+)\s*$", text, re.M)
        if len(lines) != 1:
            raise SpiceError(f"{log}: {len(lines)} lines of '{label}', not one")
        found[key] = int(lines[0])
    return found


def run_counted(write_deck, deck, log, outputs):
    """run_steps, with the CPU of every attempt and the counts of the last one."""
    costs = []
    attempts = run_steps(write_deck, deck, log, outputs, costs)
    return {"cpu_s": sum(costs), "attempts": attempts, **counts(log)}


def print_cost(what, cost):
    print(f"{what}: cpu {cost['cpu_s']:.1f} s in {cost['attempts']} attempt(s), "
          f"{cost['timepoints']} time points, {cost['rejected']} rejected, "
          f"{cost['iterations']} iterations (last attempt)", file=sys.stderr)


def main(function, bench):
    """Run a command bench; a failed simulation or measurement exits non-zero with one line."""
    from . import waves
    try:
        function()
    except (SpiceError, waves.WaveError, ValueError, KeyError, OSError) as error:
        print(f"{bench} failed: {error}", file=sys.stderr)
        sys.exit(1)
