# ----------------------------------------------------------------
# correction.py : redundancy adder of the eleven decisions
# ----------------------------------------------------------------
from fractions import Fraction
import math

DECISIONS = 11
MID_CODE = 512
TOP_CODE = 1023
LSB_VOLTS = 1.0 / 1024
TRIM_STEP = Fraction(1, 16)
TRIM_RANGE = (-128, 127)


def weights(trim1=0, trim2=0):
    """Decision weights in LSB; the first two carry the signed 8-bit trim words."""
    for word in (trim1, trim2):
        if not (isinstance(word, int) and TRIM_RANGE[0] <= word <= TRIM_RANGE[1]):
            raise ValueError(f"trim word {word!r} is not a signed 8-bit integer")
    found = [Fraction(2) ** (9 - k) for k in range(1, DECISIONS + 1)]
    found[0] += trim1 * TRIM_STEP
    found[1] += trim2 * TRIM_STEP
    return found


def round_half_up(value):
    """floor(x + 1/2): the sum sits on a quarter-LSB grid, so ties are common."""
    return math.floor(Fraction(value) + Fraction(1, 2))


def clip(code):
    return max(0, min(TOP_CODE, code))


def decision(up, down):
    """One cycle's decision from the registered bits DECP and DECM."""
    if up not in (0, 1) or down not in (0, 1):
        raise ValueError(f"decision bits must be 0 or 1, got {up!r}, {down!r}")
    if up and down:
        raise ValueError("DECP and DECM both set")
    return up - down


def code(decisions, trim1=0, trim2=0):
    if len(decisions) != DECISIONS or any(d not in (-1, 0, 1) for d in decisions):
        raise ValueError(f"need {DECISIONS} decisions in -1, 0, +1, got {decisions!r}")
    total = MID_CODE + sum(d * w for d, w in zip(decisions, weights(trim1, trim2)))
    return clip(round_half_up(total))


def ideal_code(vin):
    """The code of an ideal converter for a differential input in volts."""
    return clip(round_half_up(MID_CODE + Fraction(vin).limit_denominator(10**12) / Fraction(LSB_VOLTS)))


def ideal_decisions(vin, reference=0.5):
    """Decisions of an ideal 1.5-bit cyclic converter, for tests of the adder."""
    found, residue = [], vin
    for _ in range(DECISIONS):
        d = 1 if residue > reference / 4 else -1 if residue < -reference / 4 else 0
        found.append(d)
        residue = 2 * residue - d * reference
    return found
