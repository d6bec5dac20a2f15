# ----------------------------------------------------------------
# logic.py : pincyc_seq in Icarus against the model
# ----------------------------------------------------------------
import itertools
import os
import random
import resource
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

from pincyc import correction, sequence

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "pincyc_seq.sv"
TESTBENCH = ROOT / "benches" / "logic_tb.sv"
RESET_TESTBENCH = ROOT / "benches" / "logic_reset_tb.sv"
SEED = 20260
SIMULATION_MINUTES = 10
SHOWN = 20

RANDOM_VECTORS = 600
TRIM_VECTORS = 20
FORCED_VECTORS = 12
RANDOM_TIES = 300
BOTH_VECTORS = 40
END_VECTORS = 60
END_DRAWS = 200000
TRIM_EXTREMES = (-128, 0, 127)
TIE_HEADS = [head + tail for head in itertools.product((-1, 0, 1), repeat=9) for tail in ((1, 0), (-1, 0))]
WATCHED_TIES = 50

# one reset pulse in each phase state of each clock
RESET_PULSES = sequence.CLOCKS * len(sequence.STATES)


class LogicError(Exception):
    pass


# ---------------- vectors ----------------
# A vector is (tmode, trim1, trim2, decisions): the decisions are the comparator outputs
# (sequence.BOTH for both high), and the register takes the forced one instead where tmode
# forces a cycle.

def exact_sum(decisions, trim1, trim2):
    weights = correction.weights(trim1, trim2)
    return correction.MID_CODE + sum(d * w for d, w in zip(decisions, weights))


def expected_code(vector):
    tmode, trim1, trim2, decisions = vector
    return correction.code(sequence.adder_decisions(decisions, tmode), trim1, trim2)


def random_decisions(chooser, up=1 / 3, down=1 / 3):
    return [chooser.choices((1, -1, 0), (up, down, 1 - up - down))[0] for _ in range(correction.DECISIONS)]


def is_tie(decisions, trim1, trim2):
    return exact_sum(decisions, trim1, trim2) % 1 == Fraction(1, 2)


def vectors(seed=SEED):
    chooser = random.Random(seed)
    found = []

    # random decisions and trim words
    for _ in range(RANDOM_VECTORS):
        found.append((0, chooser.randint(-128, 127), chooser.randint(-128, 127), random_decisions(chooser)))

    # Every tie without trim: d10 = +/-1 and d11 = 0 put the sum on .5 whatever d1 to d9 are.
    # Their levels are not printed, since they repeat those of the other vectors.
    ties = len(found)
    for head in TIE_HEADS:
        found.append((0, 0, 0, list(head)))

    # ties with trim: trim2 is chosen so that the sum lands on .5
    trimmed_ties = 0
    while trimmed_ties < RANDOM_TIES:
        decisions = random_decisions(chooser)
        if decisions[1] == 0:
            continue
        trim1 = chooser.randint(-128, 127)
        for trim2 in range(-128, 128):
            if trim2 and is_tie(decisions, trim1, trim2):
                found.append((0, trim1, trim2, decisions))
                trimmed_ties += 1
                break

    # clipping at both ends, from sums within three codes of each end
    low = high = 0
    for _ in range(END_DRAWS):
        if low >= END_VECTORS and high >= END_VECTORS:
            break
        lean = chooser.choice((0.8, 0.05))
        decisions = random_decisions(chooser, up=lean, down=0.85 - lean)
        trim1, trim2 = chooser.choice(TRIM_EXTREMES), chooser.choice(TRIM_EXTREMES)
        total = exact_sum(decisions, trim1, trim2)
        if total > correction.TOP_CODE - 3 and high < END_VECTORS:
            found.append((0, trim1, trim2, decisions))
            high += 1
        elif total < 3 and low < END_VECTORS:
            found.append((0, trim1, trim2, decisions))
            low += 1
    for trim1, trim2 in itertools.product(TRIM_EXTREMES, repeat=2):
        for level in (1, -1, 0):
            found.append((0, trim1, trim2, [level] * correction.DECISIONS))

    # trim extremes in both words
    for trim1, trim2 in itertools.product(TRIM_EXTREMES, repeat=2):
        for _ in range(TRIM_VECTORS):
            found.append((0, trim1, trim2, random_decisions(chooser)))

    # both comparators high in place of some zeros
    for _ in range(BOTH_VECTORS):
        decisions = [sequence.BOTH if d == 0 and chooser.random() < 0.5 else d for d in random_decisions(chooser)]
        found.append((chooser.choice((0, 0b0101, 0b1011)), chooser.randint(-128, 127), chooser.randint(-128, 127),
                      decisions))

    # forced decisions: every tmode code, the unused ones included
    for tmode in range(16):
        for _ in range(FORCED_VECTORS):
            found.append((tmode, chooser.randint(-128, 127), chooser.randint(-128, 127), random_decisions(chooser)))
    watched = [index for index in range(len(found)) if not ties + WATCHED_TIES <= index < ties + len(TIE_HEADS)]
    return found, watched


def write_vectors(path, found, watched):
    watched = set(watched)
    with open(path, "w") as handle:
        for index, (tmode, trim1, trim2, decisions) in enumerate(found):
            handle.write(f"{int(index in watched)} {tmode} {trim1} {trim2} {' '.join(str(d) for d in decisions)}\n")


# ---------------- simulation ----------------

def tool(name):
    found = shutil.which(name)
    if not found:
        raise LogicError(f"{name} is not installed")
    return found


def simulate(testbench, folder, name, arguments=(), design=DESIGN):
    """Compile with Icarus and run; returns the simulation's standard output."""
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-I", str(ROOT / "benches"), "-o", str(binary), str(design), str(testbench)],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.exists():
        raise LogicError(f"iverilog failed on {testbench.name}: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run([tool("vvp"), "-n", str(binary), *arguments], capture_output=True, text=True,
                         timeout=SIMULATION_MINUTES * 60)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp failed on {testbench.name} with exit code {ran.returncode}")
    return ran.stdout


# ---------------- measurement ----------------

def parse(text):
    """Names, level samples, codes and drdy checks of a logic_tb run."""
    names, levels, codes, idle, count, ended = None, {}, {}, {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "error":
                raise LogicError(f"testbench: {line}")
            if fields[0] == "names":
                names = fields[1:]
            elif fields[0] == "vectors":
                count = int(fields[1])
            elif fields[0] == "L":
                conversion, clock, state, bits = int(fields[1]), int(fields[2]), int(fields[3]), fields[4]
                if names is None or len(bits) != len(names) or len(fields) != 5:
                    raise ValueError("sample does not match the names")
                levels.setdefault((conversion, clock, state), []).append(bits)
            elif fields[0] == "C":
                if len(fields) != 4 or fields[2] not in "01x":
                    raise ValueError("code line")
                codes[int(fields[1])] = (fields[2], int(fields[3]) if fields[3].isdigit() else None)
            elif fields[0] == "R":
                idle[int(fields[1])] = fields[2]
            elif fields[0] == "end":
                ended = True
        except (ValueError, IndexError) as error:
            raise LogicError(f"line {number} of the testbench output is garbled: {line[:80]!r} ({error})")
    if not ended or names is None or count is None:
        raise LogicError("the testbench output stops early")
    return {"names": names, "levels": levels, "codes": codes, "idle": idle, "count": count}


def failures(run, found, watched):
    """Every check that disagrees with the model, as text lines."""
    wrong = []
    names = run["names"]
    expected_names = list(sequence.CONTROLS) + list(sequence.DECISION_OUTPUTS)
    if names != expected_names:
        return [f"testbench controls {names} differ from the model's"]
    if run["count"] != len(found):
        wrong.append(f"testbench read {run['count']} of {len(found)} vectors")
    reset = sequence.reset_levels()

    def compare(key, model):
        samples = run["levels"].get(key)
        if not samples:
            wrong.append(f"no sample in conversion {key[0]} clock {key[1]} state {key[2]}")
            return
        for bits in samples:
            for name, bit in zip(names, bits):
                if bit != str(model[name]):
                    wrong.append(f"conversion {key[0]} clock {key[1]} {sequence.STATES[key[2]]}: "
                                 f"{name} = {bit}, model {model[name]}")

    # control levels before the first conversion and in every phase state of every conversion
    for state in range(len(sequence.STATES)):
        compare((-1, 0, state), reset)
    for conversion in watched:
        tmode, _, _, decisions = found[conversion]
        for clock in range(1, sequence.CLOCKS + 1):
            for index, state in enumerate(sequence.STATES):
                compare((conversion, clock, index), sequence.levels(clock, state, tmode, decisions))

    # codes, and drdy low in the middle of a conversion
    for conversion, vector in enumerate(found):
        code = expected_code(vector)
        given = run["codes"].get(conversion)
        if given is None:
            wrong.append(f"conversion {conversion}: no code")
        elif given != ("1", code):
            wrong.append(f"conversion {conversion} {vector}: drdy {given[0]} code {given[1]}, model {code}")
        if run["idle"].get(conversion) != "0":
            wrong.append(f"conversion {conversion}: drdy {run['idle'].get(conversion)} in clock 6")
    return wrong


def reset_values():
    """Every output of the reset testbench at its reset value, by name."""
    found = {name: str(level) for name, level in sequence.reset_levels().items()}
    found.update({f"dout{bit}": "0" for bit in range(10)})
    found["drdy"] = "0"
    return found


def reset_unknowns(text):
    """Outputs of the reset testbench that left their reset value inside a reset window, or were
    unknown after it, by name."""
    names, windows, after, pulses, ended = None, [], [], None, False
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["names"]:
            names = fields[1:]
        elif fields[:1] == ["W"] and len(fields) == 2:
            windows.append(fields[1])
        elif fields[:1] == ["U"] and len(fields) == 2:
            after.append(fields[1])
        elif fields[:1] == ["pulses"] and len(fields) == 2 and fields[1].isdigit():
            pulses = int(fields[1])
        elif fields[:1] == ["end"]:
            ended = True
    if not ended or names is None or pulses is None:
        raise LogicError("the reset testbench output stops early")
    if pulses != RESET_PULSES or not windows or not after:
        raise LogicError(f"the reset testbench gave {pulses} pulses, {len(windows)} reset samples "
                         f"and {len(after)} others")
    expected = reset_values()
    if sorted(names) != sorted(expected):
        raise LogicError("the reset testbench's outputs differ from the model's")
    wrong = set()
    for bits in windows + after:
        if len(bits) != len(names) or set(bits) - set("01xz"):
            raise LogicError(f"the reset testbench output is garbled: {bits[:80]!r}")
    for bits in windows:
        wrong |= {name for name, bit in zip(names, bits) if bit != expected[name]}
    for bits in after:
        wrong |= {name for name, bit in zip(names, bits) if bit not in "01"}
    return [name for name in names if name in wrong]


# ---------------- bench ----------------

def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main():
    folder = work_folder()
    found, watched = vectors()
    write_vectors(folder / "vectors.txt", found, watched)
    run = parse(simulate(TESTBENCH, folder, "logic_tb", [f"+vectors={folder / 'vectors.txt'}"]))
    wrong = failures(run, found, watched)
    for line in wrong[:SHOWN]:
        print(line, file=sys.stderr)
    unknown = reset_unknowns(simulate(RESET_TESTBENCH, folder, "logic_reset_tb"))
    if unknown:
        print(f"off their reset value or unknown after reset: {' '.join(unknown)}", file=sys.stderr)

    tools = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu time of {len(found)} conversions and the reset test: {tools.ru_utime + tools.ru_stime:.1f} s "
          f"in Icarus, {own.ru_utime + own.ru_stime:.1f} s in the bench", file=sys.stderr)
    print(f"vectors = {len(found)}")
    print(f"watched_vectors = {len(watched)}")
    print(f"failures = {len(wrong)}")
    print(f"reset_unknowns = {len(unknown)}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        sys.exit(1)
