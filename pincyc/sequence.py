# ----------------------------------------------------------------
# sequence.py : control levels of one conversion
# ----------------------------------------------------------------
import functools

CLOCKS = 12
DECISIONS = 11

# last amplify cycle of each sub-capacitor (8, 4, 2, 1, 1 units)
LAST_AMPLIFY = (1, 2, 3, 4, 10)
PIECES = len(LAST_AMPLIFY)

# The gap ahead of P1 comes after the fall of P2 in the clock before, where the selects change.
STATES = ("before_p1", "p1e", "p1", "before_p2", "p2e", "p2")

SWITCHES = ("ACMI", "ASUM", "AOUT", "ADAC", "AHLD", "BCMI", "BSUM", "BOUT", "BHLD")
CONTROLS = ("SIN", "ORST", "MUXS", "BS1", "BS0") + tuple(
    f"{name}{j}" for j in range(PIECES) for name in SWITCHES)

# registered decisions and DAC selects
DECISION_OUTPUTS = ("DECP", "DECM", "DACP", "DACN", "DACZ")

# Comparator outputs of a decision. BOTH stands for both comparators high, which the register
# and the adder read as 0, like an unresolved pair.
BOTH = 2
COMPARATORS = {1: (1, 0), -1: (0, 1), 0: (0, 0), BOTH: (1, 1)}

# ---------------- trim mode ----------------
# tmode[3:2] is the forced cycle (1 or 2, other codes force none),
# tmode[1:0] the forced decision in two's complement (2'b10 forces 0)
FORCED_VALUES = {0b00: 0, 0b01: 1, 0b10: 0, 0b11: -1}


def trim_mode(tmode):
    """(cycle, decision) forced by a tmode word, or None."""
    if not (isinstance(tmode, int) and 0 <= tmode <= 15):
        raise ValueError(f"tmode {tmode!r} is not a 4-bit word")
    cycle = tmode >> 2
    if cycle not in (1, 2):
        return None
    return cycle, FORCED_VALUES[tmode & 3]


def forced_decisions(decisions, tmode):
    """The decisions that reach the register once trim mode applies the forced one."""
    found = list(decisions)
    if len(found) != DECISIONS or set(found) - set(COMPARATORS):
        raise ValueError(f"decisions {decisions!r} are not {DECISIONS} of {sorted(COMPARATORS)}")
    forced = trim_mode(tmode)
    if forced:
        found[forced[0] - 1] = forced[1]
    return found


def adder_decisions(decisions, tmode):
    """The decisions as the adder weighs them, BOTH read as 0."""
    return [0 if d == BOTH else d for d in forced_decisions(decisions, tmode)]


# ---------------- spans ----------------
# Each span runs from one (clock, state) to another, both included, and wraps from clock 12 to
# clock 1 when its end comes first. R runs from P2 of clock 11 to P1E (plates) or P1 (OTA
# outputs) of clock 1, so the plates are sampled at the fall of P1E.
RESET_EARLY = ((11, "p2e"), (1, "p1e"))
RESET_LATE = ((11, "p2e"), (1, "p1"))


def _spans():
    spans = {
        "SIN": [((1, "p1e"), (1, "p1"))],
        "MUXS": [((1, "p1e"), (1, "p1"))],
        "ORST": [RESET_LATE],
        "BS1": [((1, "before_p1"), (2, "p2"))],
        "BS0": [((1, "before_p1"), (4, "p2"))],
    }
    for j, last in enumerate(LAST_AMPLIFY):
        amplify = range(1, last + 1)
        resample = range(2, last + 1)
        spans[f"ADAC{j}"] = [((k, "p2e"), (k, "p2")) for k in amplify]
        spans[f"AOUT{j}"] = [((k, "p1e"), (k, "p1")) for k in resample]
        spans[f"ASUM{j}"] = [((k, "p2e"), (k, "p2e")) for k in amplify] + [RESET_EARLY]
        spans[f"ACMI{j}"] = [((k, "p1e"), (k, "p1e")) for k in resample] + [((last + 1, "p1e"), (1, "p1e"))]
        spans[f"AHLD{j}"] = [((last + 1, "p1e"), (CLOCKS, "p2"))]
        if last < DECISIONS - 1:
            spans[f"BSUM{j}"] = [((1, "p2e"), (last, "p2e")), RESET_EARLY]
            spans[f"BOUT{j}"] = [((1, "p2e"), (last, "p2"))]
            spans[f"BCMI{j}"] = [((last + 1, "p1e"), (1, "p1e"))]
            spans[f"BHLD{j}"] = [((last + 1, "p1e"), (CLOCKS, "p2"))]
        else:
            # the last piece of B stays in feedback through H11
            spans[f"BSUM{j}"] = [((1, "p2e"), (DECISIONS, "p1e")), RESET_EARLY]
            spans[f"BOUT{j}"] = [((1, "p2e"), (DECISIONS, "p1"))]
            spans[f"BCMI{j}"] = [RESET_EARLY]
            spans[f"BHLD{j}"] = [((DECISIONS, "p2e"), (CLOCKS, "p2"))]
    return spans


SPANS = _spans()


def _position(clock, state):
    if not (isinstance(clock, int) and 1 <= clock <= CLOCKS):
        raise ValueError(f"clock {clock!r} is not 1 to {CLOCKS}")
    if state not in STATES:
        raise ValueError(f"phase state {state!r} is not one of {STATES}")
    return (clock - 1) * len(STATES) + STATES.index(state)


def _inside(position, span):
    start, end = _position(*span[0]), _position(*span[1])
    if start <= end:
        return start <= position <= end
    return position >= start or position <= end


@functools.lru_cache(maxsize=None)
def _control_levels(clock, state):
    position = _position(clock, state)
    return {name: int(any(_inside(position, span) for span in SPANS[name])) for name in CONTROLS}


def registered(clock, state, decisions, tmode=0):
    """The decision held by the register in one phase state: it loads at the fall of CLK, and
    the comparators give 0 in clock 12."""
    _position(clock, state)
    index = clock if STATES.index(state) >= STATES.index("before_p2") else clock - 1
    if not 1 <= index <= DECISIONS:
        return 0
    return forced_decisions(decisions, tmode)[index - 1]


def levels(clock, state, tmode=0, decisions=(0,) * DECISIONS):
    """Level of every output of the model sequencer in one phase state of a conversion clock."""
    found = dict(_control_levels(clock, state))
    decp, decm = COMPARATORS[registered(clock, state, decisions, tmode)]
    inside = state in ("p2e", "p2")
    found["DECP"], found["DECM"] = decp, decm
    found["DACP"] = int(inside and decp and not decm)
    found["DACN"] = int(inside and decm and not decp)
    found["DACZ"] = int(not (found["DACP"] or found["DACN"]))
    return found


def constant_controls():
    """Controls that keep one level through a whole conversion."""
    return tuple(name for name in CONTROLS
                 if len({_control_levels(clock, state)[name] for clock in range(1, CLOCKS + 1)
                         for state in STATES}) == 1)


def reset_levels():
    """Levels while reset is held: clock 12 (R), where nothing depends on the phases."""
    found = levels(CLOCKS, "p2")
    if any(levels(CLOCKS, state) != found for state in STATES):
        raise ValueError("a control of clock 12 follows the phases")
    return found
