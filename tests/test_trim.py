# ----------------------------------------------------------------
# test_trim.py : tester procedure for the trim words
# ----------------------------------------------------------------
import numpy as np
import pytest

from pincyc import model, trim
from test_model import ideal


def on_model(converter):
    def convert(vin, force, trim1, trim2):
        return int(converter.codes([vin], trim1, trim2, force=force)[0])
    return convert


def stage(units, ratio):
    return model.Stage(units=units, ratio=ratio, gain=1.0, settling=0.0, memory=0.0, offset_v=0.0)


def test_ideal_converter_needs_no_trim():
    assert trim.find_words(on_model(ideal())) == (0, 0, 64)


@pytest.mark.parametrize("error1, error2", [(0.006, -0.004), (-0.004, 0.006)])
def test_words_follow_the_weight_errors(error1, error2):
    # A ratio A/B of 1 + e moves a cycle's DAC step by e Vref, so its weight
    # by 256 e or 128 e LSB. Cycle 1 is weighed by the back end of cycle 2,
    # whose gain is 1 + e2/2, which adds 128 e2.
    converter = ideal(s16=stage(16, 1 + error1), s8=stage(8, 1 + error2))
    trim1, trim2, used = trim.find_words(on_model(converter))
    assert used <= trim.LIMIT
    assert trim1 == pytest.approx(16 * (256 * error1 + 128 * error2), abs=6)
    assert trim2 == pytest.approx(16 * 128 * error2, abs=3)
    untrimmed = model.linearity(model.transfer(converter, 0, 0, None)[1]).dnl
    trimmed = model.linearity(model.transfer(converter, trim1, trim2, None)[1])
    assert untrimmed > 0.9 and trimmed.dnl < 0.4 and not trimmed.missing


def test_short_weights_leave_code_0_missing():
    # both weights 0.5% short: the words add up to -16 or less and only the
    # all -1 pattern reaches below code 1, so code 0 is never hit
    converter = ideal(s16=stage(16, 0.995), s8=stage(8, 0.995))
    trim1, trim2, used = trim.find_words(on_model(converter))
    assert trim1 + trim2 < -12
    found = model.linearity(model.transfer(converter, trim1, trim2, None)[1])
    assert 0 in found.missing
    assert found.dnl >= 1.0


@pytest.mark.parametrize("kick_v, width", [(-1e-3, 0.5), (1e-3, -0.5)])
def test_kickback_escapes_the_trim(kick_v, width):
    # A kick on x2 that follows the comparators' own d1 is the same in both
    # conversions of a forced pair, so the words stay at zero, while natural
    # conversions above the transition at 0.125 V (code 640) move by half the
    # kick referred to the input, 0.51 LSB, which widens or narrows code 640.
    kicked = model.Stage(units=16, ratio=1.0, gain=1.0, settling=0.0, memory=0.0, offset_v=0.0, kick_v=kick_v)
    converter = ideal(s16=kicked)
    assert trim.find_words(on_model(converter))[:2] == (0, 0)
    codes = model.transfer(converter, 0, 0, None)[1]
    dnl = np.bincount(codes, minlength=1024) / 16 - 1
    assert dnl[640] == pytest.approx(width, abs=0.15)
    assert model.linearity(codes).dnl == pytest.approx(0.5, abs=0.1)


def test_words_outside_the_range_fail():
    converter = ideal(s16=stage(16, 1.1))
    with pytest.raises(trim.TrimError):
        trim.find_words(on_model(converter))


def test_a_converter_that_gives_no_code_fails():
    with pytest.raises(trim.TrimError):
        trim.find_words(lambda vin, force, trim1, trim2: None)


def test_word_rounds_halves_up():
    assert trim.word(1 / 32) == 1
    assert trim.word(-1 / 32) == 0


def test_typical_setting_matches_a_fresh_search():
    setting = trim.typical()
    assert "make trim-words" in setting["generator"]
    converter = model.from_dict(setting["model"])
    fresh = trim.find_words(trim.on_model(converter, None, np.random.default_rng(setting["noise_seed"])))
    assert fresh[:2] == (setting["trim1"], setting["trim2"])


def test_garbled_setting_fails(tmp_path):
    path = tmp_path / "setting.json"
    path.write_text('{"trim1": 300, "trim2": 0}')
    with pytest.raises(trim.TrimError):
        trim.typical(path)
    path.write_text("not json")
    with pytest.raises(trim.TrimError):
        trim.typical(path)
    with pytest.raises(trim.TrimError):
        trim.typical(tmp_path / "missing.json")
