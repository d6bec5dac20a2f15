# ----------------------------------------------------------------
# trim.py : tester procedure for the two trim words
# ----------------------------------------------------------------
import json
import math
from pathlib import Path

from . import correction

# nominal weights of the trimmed cycles, in LSB
NOMINAL = {1: 256, 2: 128}

# Inputs around each transition step by 8 1/8 LSB, and the two transitions
# are a further 1/16 LSB apart, so the sixteen pairs of a cycle fall on every
# sixteenth of an LSB and the rounding of the codes averages out.
LSB_V = correction.LSB_VOLTS
OFFSETS_LSB = tuple((step - 3.5) * 8.125 for step in range(8))
TRANSITIONS_V = (0.125, -0.125)
SHIFT_LSB = {0.125: 0.0, -0.125: 1 / 16}
LIMIT = 64


class TrimError(ValueError):
    pass


def inputs(cycle):
    """Converter inputs that put the trimmed cycle's input near its transitions.

    Cycle 2 is reached with d1 = 0, so its input is twice VIN.
    """
    scale = {1: 1.0, 2: 0.5}[cycle]
    return [(transition, scale * transition + (offset + SHIFT_LSB[transition]) * LSB_V)
            for transition in TRANSITIONS_V for offset in OFFSETS_LSB]


def forced_pair(transition):
    """The lower and the higher decision on either side of a transition."""
    return (0, 1) if transition > 0 else (-1, 0)


def weight_error(convert, cycle, trim1=0, trim2=0):
    """Mean of code(lower d) - code(higher d): the true weight less the adder's.

    Both conversions of a pair give the same code when the adder's weight is
    the cycle's true one.
    """
    differences = []
    for transition, vin in inputs(cycle):
        lower, higher = forced_pair(transition)
        below = convert(vin, (cycle, lower), trim1, trim2)
        above = convert(vin, (cycle, higher), trim1, trim2)
        differences.append(below - above)
    return sum(differences) / len(differences)


def word(error_lsb):
    """Signed 8-bit trim word in 1/16 LSB, halves rounded up as in the adder."""
    value = math.floor(error_lsb * 16 + 0.5)
    low, high = correction.TRIM_RANGE
    if not low <= value <= high:
        raise TrimError(f"a weight error of {error_lsb:+.3f} LSB lies outside the trim range")
    return value


def find_words(convert):
    """Both trim words from at most 64 conversions.

    convert(vin, (cycle, decision), trim1, trim2) returns the code of one
    conversion with that cycle's decision forced. Cycle 2 is trimmed first,
    because its back end (cycles 3 to 11) is untrimmed, and cycle 1 is
    then measured with the new word of cycle 2 in the adder.
    """
    counted = []

    def counting(vin, force, trim1, trim2):
        counted.append(vin)
        if len(counted) > LIMIT:
            raise TrimError(f"the procedure needs more than {LIMIT} conversions")
        code = convert(vin, force, trim1, trim2)
        if not isinstance(code, int) or not 0 <= code <= correction.TOP_CODE:
            raise TrimError(f"conversion of {vin:+.4f} V gave no code ({code!r})")
        return code

    trim2 = word(weight_error(counting, 2))
    trim1 = word(weight_error(counting, 1, 0, trim2))
    return trim1, trim2, len(counted)


def on_model(converter, ratios=None, rng=None):
    """The tester's view of a model: a code for an input, a forced decision and the words."""
    def convert(vin, force, trim1, trim2):
        return int(converter.codes([vin], trim1, trim2, ratios, rng, force)[0])
    return convert


# ---------------------------------------------------------------- typical setting

TYPICAL = Path(__file__).resolve().parent / "typical_trim.json"


def typical(path=TYPICAL):
    """The words found on the typical model, with that model's parameters."""
    try:
        data = json.loads(Path(path).read_text())
        words = data["trim1"], data["trim2"]
    except (OSError, ValueError, KeyError) as error:
        raise TrimError(f"{path}: no trim setting ({error})") from None
    low, high = correction.TRIM_RANGE
    if not all(isinstance(word, int) and low <= word <= high for word in words):
        raise TrimError(f"{path}: trim words {words} are not signed 8-bit integers")
    return data
