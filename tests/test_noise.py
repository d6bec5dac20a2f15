# ----------------------------------------------------------------
# test_noise.py : cases, probes and readings of the noise bench
# ----------------------------------------------------------------
import math
import re

import pytest

from benches import noise, spice

GOOD_POINT = {"outp": 0.547, "outn": 0.547, "vcm": 0.55, "xmdac.cmfb": 0.2555, "srv": 0.2555,
              "xmdac.sump": 0.455, "sdp": 0.455, "xmdac.sumn": 0.455, "sdn": 0.455,
              "vcmi": 0.455, "vbn": 0.264, "vbp": 0.784, "ota_a": 8.1e-5}
GUESS = {"vcmi": 0.455, "vbn": 0.264, "vbp": 0.784, "xmdac.cmfb": 0.2555, "outp": 0.547, "outn": 0.547}


def evaluate(expression, volts):
    """Value of a B-source expression with every v(node) replaced from volts (0 V if absent)."""
    return eval(re.sub(r"v\(([^)]+)\)", lambda match: repr(volts.get(match.group(1), 0.0)), expression))


def plate_volts(across):
    """Top plates at across(capacitor, side, piece), bottom plates at 0 V."""
    return {f"xmdac.t{capacitor}{side}{j}": across(capacitor, side, j)
            for capacitor in "ab" for side in "pn" for j in range(len(noise.PIECE_UNITS))}


# ---------------- controls ----------------

def test_sets_hold_their_units():
    for units in noise.SETS:
        pieces = [j for j in range(5) if noise.in_set(j, units)]
        assert sum(noise.PIECE_UNITS[j] for j in pieces) == units
        assert pieces == list(range(5 - len(pieces), 5))


def test_amplify_levels_of_the_8_unit_set():
    found = noise.levels("amplify", 8)
    assert set(found) == set(noise.CONTROLS)
    assert (found["P2"], found["P2B"], found["P1"], found["P1B"]) == (1, 0, 0, 1)
    assert (found["BS1"], found["BS0"], found["DACZ"], found["SIN"], found["ORST"], found["MUXS"]) == (1, 1, 1, 0, 0, 0)
    held = {name: found[f"{name}0"] for name in noise.PIECE_CONTROLS}
    assert held == dict(ACMI=1, ASUM=0, AOUT=0, ADAC=0, AHLD=1, BCMI=1, BSUM=0, BOUT=0, BHLD=1)
    for j in range(1, 5):
        active = {name: found[f"{name}{j}"] for name in noise.PIECE_CONTROLS}
        assert active == dict(ACMI=0, ASUM=1, AOUT=0, ADAC=1, AHLD=0, BCMI=0, BSUM=1, BOUT=1, BHLD=0)


def test_hold_levels_of_the_1_unit_set_at_quarter_bias():
    found = noise.levels("hold", 1)
    assert (found["P1"], found["P2"], found["BS1"], found["BS0"]) == (1, 0, 0, 0)
    assert [found[f"AOUT{j}"] for j in range(5)] == [0, 0, 0, 0, 1]
    assert [found[f"ACMI{j}"] for j in range(5)] == [1, 1, 1, 1, 1]
    assert [found[f"BOUT{j}"] for j in range(5)] == [0, 0, 0, 0, 1]
    assert [found[f"BHLD{j}"] for j in range(5)] == [1, 1, 1, 1, 0]


def test_bias_states_follow_the_sets():
    selects = {units: (noise.levels("hold", units)["BS1"], noise.levels("hold", units)["BS0"]) for units in noise.SETS}
    assert selects == {16: (1, 1), 8: (1, 1), 4: (0, 1), 2: (0, 1), 1: (0, 0)}


def test_sample_levels():
    found = noise.levels("sample", 16)
    assert (found["SIN"], found["ORST"], found["MUXS"], found["P1"], found["P2"]) == (1, 1, 1, 1, 0)
    for j in range(5):
        assert [found[f"{name}{j}"] for name in noise.PIECE_CONTROLS] == [1, 1, 0, 0, 0, 1, 1, 0, 0]


def test_unknown_case_fails():
    with pytest.raises(ValueError):
        noise.levels("reset", 16)
    with pytest.raises(ValueError):
        noise.levels("amplify", 3)


# ---------------- probes ----------------

def test_probes_are_side_p_less_side_n():
    volts = plate_volts(lambda capacitor, side, j: 1e-3 if side == "p" else -1e-3)
    expressions = noise.probe_expressions()
    # +1 mV across every plate of side p and -1 mV on side n is 2 mV differential, never 1 or 4
    for node in ["n_sampling"] + [f"n_{capacitor}{units}" for capacitor in "ab" for units in noise.SETS]:
        assert evaluate(expressions[node], volts) == pytest.approx(2e-3), node


def test_probes_weigh_pieces_by_units():
    expressions = noise.probe_expressions()
    only_piece0_a = plate_volts(lambda capacitor, side, j: 1.0 if (capacitor, side, j) == ("a", "p", 0) else 0.0)
    assert evaluate(expressions["n_a16"], only_piece0_a) == pytest.approx(0.5)
    assert evaluate(expressions["n_sampling"], only_piece0_a) == pytest.approx(0.25)
    assert evaluate(expressions["n_a8"], only_piece0_a) == 0
    assert evaluate(expressions["n_b16"], only_piece0_a) == 0
    only_piece4_b_n = plate_volts(lambda capacitor, side, j: 1.0 if (capacitor, side, j) == ("b", "n", 4) else 0.0)
    assert evaluate(expressions["n_b1"], only_piece4_b_n) == pytest.approx(-1.0)
    assert evaluate(expressions["n_b2"], only_piece4_b_n) == pytest.approx(-0.5)


def test_bottom_plates_subtract():
    volts = {f"xmdac.b{capacitor}{side}{j}": 0.3 for capacitor in "ab" for side in "pn" for j in range(5)}
    volts.update({"xmdac.bap4": 0.4})
    assert evaluate(noise.probe_expressions()["n_a1"], volts) == pytest.approx(-0.1)


def test_every_probe_has_its_node():
    expressions = noise.probe_expressions()
    for case, kind, units, probes in noise.CASES:
        for probe in probes:
            assert noise.probe_node(probe, units) in expressions
    assert noise.probe_node("hold_a", 4) == "n_a4"


def test_kept_charge_is_what_a_and_the_leaving_b_take_away():
    assert {units: noise.kept_units(units) for units in noise.SETS} == {16: 8, 8: 4, 4: 2, 2: 1, 1: 1}
    with pytest.raises(ValueError):
        noise.kept_units(3)
    expressions = noise.probe_expressions()
    assert noise.probe_node("kept", 16) == "n_k16"
    # 1 mV across every A plate of side p and across B's piece 0 (8 units), over the 8 units of B that stay
    volts = plate_volts(lambda capacitor, side, j: 1e-3 if side == "p" and (capacitor == "a" or j == 0) else 0.0)
    assert evaluate(expressions["n_k16"], volts) == pytest.approx((16 + 8) * 1e-3 / 8)
    # B's staying pieces and the other side's plates
    volts = plate_volts(lambda capacitor, side, j: 1e-3 if capacitor == "b" and j > 0 else 0.0)
    assert evaluate(expressions["n_k16"], volts) == 0
    volts = plate_volts(lambda capacitor, side, j: 1e-3 if side == "n" and capacitor == "a" and j == 4 else 0.0)
    # the unit set keeps all of B, and loses only its A
    assert evaluate(expressions["n_k1"], volts) == pytest.approx(-1e-3)
    assert evaluate(expressions["n_k2"], volts) == pytest.approx(-1e-3)
    assert evaluate(expressions["n_k4"], volts) == pytest.approx(-0.5e-3)


def test_each_case_reads_each_charge_once():
    probes = [probe for *_, probes in noise.CASES for probe in probes]
    assert probes.count("sampling") == 1
    assert probes.count("kept") == probes.count("hold_a") == len(noise.SETS)
    assert len(probes) == 1 + 2 * len(noise.SETS)


# ---------------- decks ----------------

@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.option seed=1 klu\n.temp 125\n.param vdd=1.08\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def test_noise_deck_takes_sparse_after_the_header(corner):
    text = noise.noise_deck(GUESS)
    header, sparse, netlist = (text.index(line) for line in (".include " + str(corner / "header.spice"),
                                                              ".option sparse",
                                                              ".include " + str(corner / "cells.spice")))
    assert header < sparse < netlist
    runs = re.findall(r"^noise v\((\S+)\) vinp_s dec 10 1000 1e\+10$", text, re.M)
    assert len(runs) == sum(len(probes) for *_, probes in noise.CASES)
    assert text.count("\nop\n") == len(noise.CASES)
    assert ".nodeset v(vcmi)=0.455000" in text


def test_guess_deck_sweeps_down_from_130_c(corner):
    text = noise.guess_deck(corner)
    assert "dc temp 130 $&stop $&step" in text
    assert f"write {corner / 'guess.raw'}" in text
    assert "vp2      p2      0 {vdd*1}" in text


def test_corner_from_header(corner):
    assert noise.corner_vdd(corner / "header.spice") == 1.08
    assert noise.corner_temp(corner / "header.spice") == 125
    (corner / "bare.spice").write_text("* nothing\n")
    with pytest.raises(spice.SpiceError):
        noise.corner_vdd(corner / "bare.spice")
    with pytest.raises(spice.SpiceError):
        noise.corner_temp(corner / "bare.spice")


# ---------------- readings ----------------

def write_raw(path, names, rows, points=None):
    lines = ["Title: t", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_raw_last_point(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["temp-sweep", "v(a)", "v(b)"], [[130, 1, 2], [125, 3, 4], [120, 5, 6]])
    last, points = noise.read_raw_last(path)
    assert points == 3
    assert last == {"temp-sweep": 120.0, "v(a)": 5.0, "v(b)": 6.0}


def test_raw_garbled_or_short_fails(tmp_path):
    names = ["temp-sweep", "v(a)"]
    with pytest.raises(spice.SpiceError):
        noise.read_raw_last(write_raw(tmp_path / "short.raw", names, [[130, 1], [125, 2]], points=3))
    with pytest.raises(spice.SpiceError):
        noise.read_raw_last(write_raw(tmp_path / "bad.raw", names, [[130, 1], [125, "nan?"]]))
    (tmp_path / "text.raw").write_text("not a raw file\n")
    with pytest.raises(spice.SpiceError):
        noise.read_raw_last(tmp_path / "text.raw")
    with pytest.raises(spice.SpiceError):
        noise.read_raw_last(tmp_path / "none.raw")


def guess_raw(path, temps, extra=()):
    names = ["temp-sweep", "v(vcmi)", "v(vbn)", "v(vbp)", "v(xmdac.cmfb)", "v(outp)", "v(outn)", "v(vdd)",
             "v(p2)", "v(xmdac.xota_sq1)", "v(n.xbias.xmn1.nsg13_lv_nmos#gp)", "v(n_a16)", "v(srv)"] + \
        [name for name, _ in extra]
    row = [0.455, 0.264, 0.784, 0.2555, 0.547, 0.547, 1.2, 1.2, 1.19, 0.3, 0.0, 0.3] + [value for _, value in extra]
    return write_raw(path, names, [[temp] + row for temp in temps])


def test_guesses_leave_out_rails_sources_and_inner_nodes(tmp_path):
    found = noise.guesses(guess_raw(tmp_path / "g.raw", [130, 77, 27]), 27, 1.2)
    assert found == GUESS


def test_guesses_need_the_corner_temperature(tmp_path):
    with pytest.raises(spice.SpiceError):
        noise.guesses(guess_raw(tmp_path / "g.raw", [130, 80, 30]), 27, 1.2)
    with pytest.raises(spice.SpiceError):
        noise.guesses(guess_raw(tmp_path / "one.raw", [27]), 27, 1.2)


def test_guesses_fail_on_nan(tmp_path):
    with pytest.raises(spice.SpiceError):
        noise.guesses(guess_raw(tmp_path / "g.raw", [130, 27], extra=[("v(x)", "nan")]), 27, 1.2)


def point_line(case, point=GOOD_POINT):
    return f"point {case} " + " ".join(f"{point[key]:g}" for key in noise.POINT_KEYS)


def write_log(path, value=lambda case, probe: 1e-4, skip=None, extra=()):
    lines = ["Circuit: pincyc noise", "No. of Data Rows : 71"]
    for case, kind, units, probes in noise.CASES:
        lines.append(point_line(case))
        for probe in probes:
            if (case, probe) != skip:
                lines.append(f"noise {case} {probe} {value(case, probe):.5E}")
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_log_known_answer(tmp_path):
    sizes = {"sample": 16, **{f"{kind}{units}": units for kind in ("amplify", "hold") for units in noise.SETS}}
    path = write_log(tmp_path / "n.log", value=lambda case, probe: sizes[case] * 1e-6 + len(probe) * 1e-8)
    points, totals = noise.read_log(path)
    assert points["hold4"] == pytest.approx(GOOD_POINT)
    assert totals["hold4", "hold_a"] == pytest.approx(4.06e-6)
    found = noise.collect(totals)
    assert found["sampling"] == pytest.approx(16.08e-6)
    assert found["kept"] == pytest.approx({units: units * 1e-6 + 4e-8 for units in noise.SETS})
    assert found["hold_a"][1] == pytest.approx(1.06e-6)


def test_log_missing_or_doubled_result_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        noise.read_log(write_log(tmp_path / "a.log", skip=("hold2", "hold_a")))
    with pytest.raises(spice.SpiceError):
        noise.read_log(write_log(tmp_path / "b.log", extra=["noise hold2 hold_a 1E-4"]))
    with pytest.raises(spice.SpiceError):
        noise.read_log(write_log(tmp_path / "c.log", extra=["noise hold2"]))
    with pytest.raises(spice.SpiceError):
        noise.read_log(write_log(tmp_path / "d.log", extra=["point sample 0.5 0.5"]))
    with pytest.raises(spice.SpiceError):
        noise.read_log(tmp_path / "none.log")


def test_nan_zero_or_negative_noise_fails(tmp_path):
    for bad in (math.nan, 0.0, -1e-4, math.inf):
        totals = noise.read_log(write_log(tmp_path / "n.log"))[1]
        totals["amplify4", "kept"] = bad
        with pytest.raises(spice.SpiceError):
            noise.collect(totals)


def test_good_point_passes():
    noise.check_point("amplify16", GOOD_POINT, GUESS)


@pytest.mark.parametrize("change", [
    {"outp": 0.59, "outn": 0.59},          # common mode 40 mV off VCM
    {"outp": 0.56, "outn": 0.54},          # 20 mV differential
    {"srv": 0.2575},                       # 2 mV across the CMFB servo's inductor
    {"sdn": 0.457},                        # 2 mV across a summing-node inductor
    {"vcmi": 0.91, "xmdac.sump": 0.91, "sdp": 0.91, "xmdac.sumn": 0.91, "sdn": 0.91},  # false bias point
    {"vbn": math.nan},
])
def test_bad_point_fails(change):
    with pytest.raises(spice.SpiceError):
        noise.check_point("amplify16", {**GOOD_POINT, **change}, GUESS)


def test_ktc_of_two_sides():
    # 2 kT/C for 2.4 pF a side at 300 K is 58.7 uV rms
    assert noise.ktc_v(2.4e-12, 300 - 273.15) == pytest.approx(58.73e-6, rel=1e-3)


# ---------------- whole bench on a stand-in simulator ----------------

def test_estimates_from_stand_in_runs(corner, monkeypatch):
    def run(deck, log, outputs):
        if "guess" in str(deck):
            guess_raw(outputs[0], [130, 127.5, 125])
        else:
            write_log(log, value=lambda case, probe: 2e-4 if probe == "kept" else 5e-5)
        for path in outputs:
            assert path.exists()

    monkeypatch.setattr(spice, "run", run)
    found = noise.estimates(corner / "run")
    assert found["sampling"] == 5e-5
    assert found["kept"] == dict.fromkeys(noise.SETS, 2e-4)
    assert found["hold_a"] == dict.fromkeys(noise.SETS, 5e-5)
    assert set(found) == {"sampling", "kept", "hold_a"}


def test_estimates_fail_on_a_false_point(corner, monkeypatch):
    def run(deck, log, outputs):
        if "guess" in str(deck):
            guess_raw(outputs[0], [130, 125])
        else:
            text = write_log(log).read_text().replace(point_line("hold8"),
                                                      point_line("hold8", {**GOOD_POINT, "vbn": 0.35}))
            log.write_text(text)

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="hold8"):
        noise.estimates(corner / "run")
