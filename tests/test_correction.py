# ----------------------------------------------------------------
# test_correction.py : redundancy adder against known codes
# ----------------------------------------------------------------
from fractions import Fraction

import pytest

from pincyc import correction


def test_weights_and_trim():
    weights = correction.weights()
    assert weights[0] == 256 and weights[1] == 128 and weights[-1] == Fraction(1, 4)
    trimmed = correction.weights(trim1=16, trim2=-8)
    assert trimmed[0] == 257 and trimmed[1] == Fraction(255, 2)


@pytest.mark.parametrize("word", [128, -129, 1.5])
def test_trim_word_out_of_range(word):
    with pytest.raises(ValueError):
        correction.weights(trim1=word)


def test_exact_half_rounds_up():
    # 512 + 0.5 + 0.25 - 0.25 = 512.5 exactly: floor(x + 1/2) gives 513, round-half-even 512
    decisions = [0] * 9 + [1, 0]
    assert correction.code(decisions) == 513
    decisions = [0] * 9 + [-1, 0]
    assert correction.code(decisions) == 512
    assert correction.round_half_up(Fraction(-1, 2)) == 0


def test_sign_of_each_decision():
    assert correction.code([1] + [0] * 10) == 768
    assert correction.code([-1] + [0] * 10) == 256
    assert correction.code([0, 1] + [0] * 9) == 640


def test_clipped_at_both_ends():
    assert correction.code([1] * 11) == 1023
    assert correction.code([-1] * 11) == 0


@pytest.mark.parametrize("vin", [-0.49, -0.3, -0.125, -0.0004, 0.0, 0.01, 0.125, 0.2718, 0.49])
def test_ideal_converter_agrees(vin):
    assert abs(correction.code(correction.ideal_decisions(vin)) - correction.ideal_code(vin)) <= 1


def test_ideal_code_points():
    assert correction.ideal_code(0.0) == 512
    assert correction.ideal_code(0.25) == 768
    assert correction.ideal_code(-0.25) == 256
    assert correction.ideal_code(1.0) == 1023


@pytest.mark.parametrize("decisions", [[0] * 10, [0] * 12, [2] + [0] * 10, ["1"] + [0] * 10])
def test_garbled_decisions_fail(decisions):
    with pytest.raises(ValueError):
        correction.code(decisions)


def test_register_bits():
    assert correction.decision(1, 0) == 1
    assert correction.decision(0, 1) == -1
    assert correction.decision(0, 0) == 0
    with pytest.raises(ValueError):
        correction.decision(1, 1)
    with pytest.raises(ValueError):
        correction.decision(2, 0)
