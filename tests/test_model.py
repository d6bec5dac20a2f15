# ----------------------------------------------------------------
# test_model.py : behavioural model of the converter
# ----------------------------------------------------------------
import numpy as np
import pytest

from pincyc import correction, model

UNIT_UM = (7.0, 7.0)


def capacitors(missing=None, longer=None):
    """Unit devices of 7 x 7 um; longer maps (plate, piece) to another (width, length) for that piece."""
    sizes = {}
    for plate in model.PLATES:
        for piece, units in enumerate(model.PIECE_UNITS):
            count = units - (1 if missing == (plate, piece) else 0)
            sizes[plate, piece] = [(longer or {}).get((plate, piece), UNIT_UM)] * count
    return model.Capacitors(sizes)


def ideal(**changes):
    caps = capacitors()
    stages = {units: model.Stage(units=units, ratio=1.0, gain=1.0, settling=0.0, memory=0.0, offset_v=0.0)
              for units in model.SETS}
    for units, stage in changes.items():
        stages[int(units[1:])] = stage
    return model.Converter(stages=stages, capacitors=caps)


def test_ideal_model_decides_as_an_ideal_converter():
    converter = ideal()
    vin = np.linspace(-0.49, 0.49, 301)
    decisions = converter.decisions(vin)
    assert [list(column) for column in decisions.T] == [correction.ideal_decisions(float(v)) for v in vin]
    codes = converter.codes(vin)
    assert max(abs(int(c) - correction.ideal_code(float(v))) for c, v in zip(codes, vin)) <= 1


def test_adder_agrees_with_correction_at_ties_and_trims():
    rng = np.random.default_rng(3)
    for trim1, trim2 in ((0, 0), (-128, 127), (127, -128), (5, -3)):
        decisions = rng.integers(-1, 2, size=(correction.DECISIONS, 400))
        codes = model.adder(decisions, trim1, trim2)
        expected = [correction.code(list(column), trim1, trim2) for column in decisions.T]
        assert list(codes) == expected
    # a sum of exactly .5 rounds up
    tie = [0] * 9 + [1, 1]
    assert model.adder(np.array(tie)[:, None])[0] == correction.code(tie) == 513


def test_adder_refuses_a_bad_trim_word():
    with pytest.raises(ValueError):
        model.adder(np.zeros((11, 1), dtype=int), 128, 0)


def test_read_capacitors_counts_units_and_leaves_out_dummies():
    text = "\n".join([
        "X0 bbn1 tbn1 cap_cmim l=7u w=7u",
        "X1 tbn1 bbn1 cap_cmim l=7e-6 w=7e-6 m=1",
        "X2 VSS VSS cap_cmim l=7u w=7u",
        "X3 tap0 bap0 cap_cmim l=7.07 w=6",
        "X4 cmfb outp cap_cmim l=7u w=7u",
    ])
    caps = model.read_capacitors(text)
    assert caps.units("bn", 1) == 2
    assert caps.sizes["bn", 1] == [(7.0, 7.0), pytest.approx((7.0, 7.0))]
    assert caps.units("ap", 0) == 1
    assert caps.sizes["ap", 0] == [(6.0, 7.07)]
    assert caps.units("an", 0) == 0


def test_capacitance_of_a_unit():
    # 49 um2 at 1.5 fF/um2 and 28 um of edge at 40 aF/um
    assert model.capacitance(7.0, 7.0) == pytest.approx(74.62e-15)
    assert model.capacitance(7.0, 7.07) / model.capacitance(7.0, 7.0) == pytest.approx(1.00993, abs=1e-5)


def test_read_capacitors_fails_on_a_garbled_size():
    with pytest.raises(ValueError):
        model.read_capacitors("X0 bbn1 tbn1 cap_cmim l=7x w=7u\n")
    with pytest.raises(ValueError):
        model.read_capacitors("X0 bbn1 tbn1 cap_cmim w=7u\n")


def test_read_capacitors_fails_without_plates():
    with pytest.raises(ValueError):
        model.read_capacitors("X2 VSS VSS cap_cmim l=7u w=7u\n")


def test_missing_unit_changes_the_set_ratio():
    whole = capacitors().nominal()
    short = capacitors(missing=("bp", 2)).nominal()
    assert model.set_ratio(whole, 4) == pytest.approx(1.0)
    # 8 A units over 7 B units in the 4-unit set
    assert model.set_ratio(short, 4) == pytest.approx(8 / 7)
    assert model.set_ratio(short, 16) == pytest.approx(32 / 31)
    assert model.set_ratio(short, 1) == pytest.approx(1.0)


def test_longer_a_units_lengthen_only_their_sets():
    caps = capacitors(longer={(plate, piece): (7.0, 7.07) for plate in ("ap", "an") for piece in (0, 1)})
    values = caps.nominal()
    step = model.capacitance(7.0, 7.07) / model.capacitance(7.0, 7.0) - 1
    # piece 1 is half of the 8-unit set's A and three quarters of the 16-unit set's
    assert model.set_ratio(values, 8) == pytest.approx(1 + step / 2)
    assert model.set_ratio(values, 16) == pytest.approx(1 + 12 * step / 16)
    assert model.set_ratio(values, 4) == pytest.approx(1.0)
    shorter = capacitors(longer={("bp", 1): (7.0, 7.07), ("bn", 1): (7.0, 7.07)}).nominal()
    assert model.set_ratio(shorter, 8) == pytest.approx(1 / (1 + step / 2))


def test_pieces_of_sets():
    assert model.pieces_of(16) == [0, 1, 2, 3, 4]
    assert model.pieces_of(4) == [2, 3, 4]
    assert model.pieces_of(1) == [4]
    with pytest.raises(ValueError):
        model.pieces_of(3)


def own_of(level):
    return 1 if level > 0.125 else -1 if level < -0.125 else 0


def measured(conversions, terms, kicks, ratio=1.0):
    """Cycles of known stages with the kickback left on each hold's output.

    terms maps a set to (slope, dac, offset, cubic), kicks maps (hold, early)
    to e, and ("S", early) to the kick of cycle 1 as it reaches x2.
    """
    found = []
    for vin, decisions, early in conversions:
        held = vin
        for cycle, decision in enumerate(decisions, 1):
            slope, dac, offset, cubic = terms[model.SET_OF_CYCLE[cycle - 1]]
            own = own_of(held)
            y = model.ideal_output(held, decision, ratio)
            kick = kicks.get(("S", early), 0.0) if cycle == 1 else -kicks.get((model.hold_of(cycle), early), 0.0)
            charge = slope * held - dac * decision + offset + cubic * y ** 3 + kick * own
            after = charge + kicks.get((model.hold_after(cycle), early), 0.0) * own_of(charge)
            found.append(model.Cycle(cycle, held, decision, own, early, after, own_of(after)))
            held = after
    return found


CONVERSIONS = [
    (-0.42, (-1, -1, 0, -1, -1, 1, -1, -1, 0, 0), False),
    (-0.17, (0, -1, 0, -1, -1, 0, 1, -1, 0, 0), True),
    (0.10, (0, 0, 1, 1, 1, -1, 0, -1, 0, 1), False),
    (-0.28, (-1, -1, 1, 1, 0, 0, 1, -1, 0, -1), True),
    (0.37, (1, 1, 0, -1, 1, 1, 1, 0, -1, -1), False),
    (-0.25, (-1, 0, 0, 0, 0, 0, 0, 0, 0, 0), True),
    (-0.21, (0, -1, -1, -1, 1, -1, 1, -1, -1, 0), False),
    (-0.43, (-1, -1, -1, 1, -1, -1, 0, 0, 0, 0), True),
]
SETTLED = [(0.33, (1, 1, 0, -1, -1, 0, 0, 1, 0, 0), False)]
TERMS = {16: (2.001, 0.4995, 1.2e-3, -0.004), 8: (1.998, 0.5012, 0.2e-3, 0.014), 4: (2.004, 0.4990, -1.2e-3, 0.015),
         2: (2.002, 0.5003, 4.8e-3, 0.018), 1: (1.995, 0.4980, -0.5e-3, 0.011)}


def kicks_of(late, early):
    found = {("S", False): late, ("S", True): early}
    for hold in model.HOLDS[1:]:
        found[hold, False], found[hold, True] = 2 * late, 2 * early
    return found


@pytest.mark.parametrize("late, early", [(0.15e-3, 0.05e-3), (0.05e-3, 0.15e-3)])
def test_fit_stages_recovers_every_term(late, early):
    kicks = kicks_of(late, early)
    settled_terms = {units: (2.0, 0.5, offset, cubic) for units, (slope, dac, offset, cubic) in TERMS.items()}
    found = model.fit_stages(dict.fromkeys(model.SETS, 1.0), measured(CONVERSIONS, TERMS, kicks),
                             measured(SETTLED, settled_terms, dict.fromkeys(kicks, 0.0)))
    for units, (slope, dac, offset, cubic) in TERMS.items():
        stage = found[units]
        assert stage.offset_v == pytest.approx(offset, abs=1e-9), units
        assert stage.cubic == pytest.approx(cubic, abs=1e-6), units
        step = stage.residue(0.2, 1, 1.0, 0) - stage.residue(0.0, 0, 1.0, 0)
        assert step == pytest.approx(0.2 * slope - dac + cubic * (-0.1) ** 3, abs=1e-9), units
        assert stage.gain == pytest.approx(1.0, abs=1e-6), units
        # the kick as it reaches the next residue: A's sample error times slope - 1
        scale = 1.0 if units == 16 else slope - 1
        assert stage.kick_v == pytest.approx(scale * kicks[model.hold_of(model.SET_OF_CYCLE.index(units) + 1), False],
                                             abs=1e-9), units
        assert stage.kick_early_v == pytest.approx(scale * kicks[model.hold_of(model.SET_OF_CYCLE.index(units) + 1), True],
                                                   abs=1e-9), units
        assert stage.fit_rms_v < 1e-9


def test_fit_stages_needs_the_comparators_own_decisions_apart_from_the_driven_ones():
    # every driven decision is the comparators' own: the kick of a hold and the DAC step are one term
    natural = []
    for vin, decisions, early in CONVERSIONS:
        held, own = vin, []
        for decision in decisions:
            own.append(own_of(held))
            held = 2 * held - own[-1] * 0.5
        natural.append((vin, tuple(own), early))
    with pytest.raises(ValueError):
        model.fit_stages(dict.fromkeys(model.SETS, 1.0), measured(natural, TERMS, kicks_of(1e-4, 1e-4)),
                         measured(SETTLED, TERMS, {}))


def test_fit_stages_needs_a_settled_cycle_off_zero():
    fast = measured(CONVERSIONS, TERMS, kicks_of(1e-4, 1e-4))
    with pytest.raises(ValueError):
        model.fit_stages(dict.fromkeys(model.SETS, 1.0), fast, [])
    with pytest.raises(ValueError):
        model.fit_stages(dict.fromkeys(model.SETS, 1.0), fast,
                         measured([(0.26, (1,) * 10, False)], TERMS, {}))


def test_gain_error_in_cycle_one_moves_codes_the_right_way():
    # a first-cycle gain 0.5% high makes the back end see too large a residue
    converter = ideal(s16=model.Stage(units=16, ratio=1.0, gain=1.005, settling=0.0, memory=0.0, offset_v=0.0))
    above, below = converter.codes([0.126]), converter.codes([0.124])
    # d1 = +1 above the transition, 0 below: the residue jumps by a too large step
    assert above[0] - below[0] < 2


def test_linearity_of_an_ideal_ramp_and_of_a_missing_code():
    vin, codes = model.transfer(ideal(), 0, 0, None)
    assert vin[0] < -0.5 - 7 * correction.LSB_VOLTS and vin[-1] > 0.5 + 7 * correction.LSB_VOLTS
    found = model.linearity(codes)
    assert found.dnl < 0.01 and found.inl < 0.01 and found.missing == ()
    assert abs(found.dnl_first) < 0.01 and abs(found.dnl_last) < 0.01
    broken = model.linearity(np.where(codes == 600, 601, codes))
    assert broken.dnl == pytest.approx(1.0, abs=0.01) and broken.missing == (600,)


@pytest.mark.parametrize("end", [0, 1023])
def test_missing_end_code_fails(end):
    vin, codes = model.transfer(ideal(), 0, 0, None)
    other = 1 if end == 0 else 1022
    found = model.linearity(np.where(codes == end, other, codes))
    assert found.missing == (end,) and found.dnl >= 1.0


def test_sndr_of_an_ideal_quantiser_and_coherence():
    codes = np.array([correction.ideal_code(float(v)) for v in model.tone()])
    assert model.sndr_db(codes) == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.6)
    with pytest.raises(ValueError):
        model.tone(points=4096, cycles=410)


def test_kt_over_c_alone_gives_the_hand_figure():
    # 2 kT/C of 32 units of 74.6 fF a side in sample, then in cycle k the B of the next
    # set and A of its own set, divided by 2^k: about 108 uV at 300 K
    sampling, kept, hold = model.thermal_noise(capacitors(), 300 - 273.15)
    assert sampling == pytest.approx(58.9e-6, rel=2e-3)
    assert kept[16] == pytest.approx(model.thermal_noise(capacitors(), 26.85)[2][8], rel=1e-9)
    quiet = ideal()
    converter = model.replace(quiet, sampling_noise_v=sampling, stages={
        units: model.replace(stage, kept_noise_v=kept[units], hold_noise_v=hold[units])
        for units, stage in quiet.stages.items()})
    assert converter.input_noise_v() == pytest.approx(108.0e-6, rel=0.01)


@pytest.mark.parametrize("term", ["kept", "hold", "sampling"])
def test_each_noise_term_reaches_the_codes_once(term):
    # 2 LSB referred to the input from one term alone, then the code spread
    lsb = correction.LSB_VOLTS
    quiet = ideal()
    if term == "sampling":
        converter = model.replace(quiet, sampling_noise_v=2 * lsb)
    elif term == "kept":
        converter = model.replace(quiet, stages={**quiet.stages, 16: model.replace(quiet.stages[16], kept_noise_v=4 * lsb)})
    else:
        converter = model.replace(quiet, stages={**quiet.stages, 8: model.replace(quiet.stages[8], hold_noise_v=8 * lsb)})
    assert converter.input_noise_v() == pytest.approx(2 * lsb)
    vin = np.random.default_rng(5).uniform(-0.4, 0.4, 6000)
    spread = np.std(converter.codes(vin, rng=np.random.default_rng(6)).astype(float) - quiet.codes(vin))
    assert spread == pytest.approx(2.0, rel=0.08)


def test_noise_lowers_sndr_and_is_seeded():
    noisy = model.replace(ideal(), sampling_noise_v=300e-6)
    first = noisy.codes(model.tone(), rng=np.random.default_rng(7))
    again = noisy.codes(model.tone(), rng=np.random.default_rng(7))
    assert list(first) == list(again)
    assert model.sndr_db(first) < model.sndr_db(ideal().codes(model.tone())) - 1


def test_forced_decision_overrides_the_comparator():
    converter = ideal()
    natural = converter.decisions([0.2])
    forced = converter.decisions([0.2], force=(1, 0))
    assert natural[0, 0] == 1 and forced[0, 0] == 0
    # redundancy: both give the ideal code
    assert converter.codes([0.2])[0] == converter.codes([0.2], force=(1, 0))[0]
