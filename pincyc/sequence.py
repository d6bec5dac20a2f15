# ----------------------------------------------------------------
# sequence.py : control levels of one conversion
# ----------------------------------------------------------------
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
FORCES = ("FORCE_EN", "FORCE1", "FORCE0")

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
    """The decisions that reach the adder once dac_ctrl applies the forced one."""
    found = list(decisions)
    forced = trim_mode(tmode)
    if forced:
        found[forced[0] - 1] = forced[1]
    return found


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


def levels(clock, state, tmode=0):
    """Level of every control in one phase state of a conversion clock."""
    position = _position(clock, state)
    found = {name: int(any(_inside(position, span) for span in SPANS[name])) for name in CONTROLS}
    forced = trim_mode(tmode)
    found["FORCE_EN"] = int(bool(forced) and forced[0] == clock)
    found["FORCE1"] = int(found["FORCE_EN"] and forced[1] == 1)
    found["FORCE0"] = int(found["FORCE_EN"] and forced[1] == -1)
    return found


def reset_levels():
    """Levels while reset is held: clock 12 (R), where nothing depends on the phases."""
    found = levels(CLOCKS, "p2")
    if any(levels(CLOCKS, state) != found for state in STATES):
        raise ValueError("a control of clock 12 follows the phases")
    return found
