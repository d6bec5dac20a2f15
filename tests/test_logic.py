# ----------------------------------------------------------------
# test_logic.py : logic bench measurement and testbenches
# ----------------------------------------------------------------
import shutil
import subprocess

import pytest

from benches import flow, logic
from pincyc import correction, sequence

NAMES = list(sequence.CONTROLS) + list(sequence.DECISION_OUTPUTS)
VECTOR = (0b0111, 16, -8, [1, 0, -1, 1, 0, sequence.BOTH, 1, -1, 0, 1, 0])
UNRESET = logic.ROOT / "tests" / "cases" / "reset_done_unreset.patch"


def bits(levels):
    return "".join(str(levels[name]) for name in NAMES)


def printed(code=None, flip=None, end=True, column=0):
    """What logic_tb prints for one watched conversion that agrees with the model."""
    lines = ["names " + " ".join(NAMES), "vectors 1"]
    for state in range(len(sequence.STATES)):
        lines.append(f"L -1 0 {state} {bits(sequence.reset_levels())}")
    for clock in range(1, sequence.CLOCKS + 1):
        for index, state in enumerate(sequence.STATES):
            sample = bits(sequence.levels(clock, state, VECTOR[0], VECTOR[3]))
            if flip == (clock, index):
                sample = sample[:column] + ("1" if sample[column] == "0" else "0") + sample[column + 1:]
            lines.append(f"L 0 {clock} {index} {sample}")
    lines.append("R 0 0")
    lines.append(f"C 0 1 {logic.expected_code(VECTOR) if code is None else code}")
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def test_forced_vector_known_answer():
    # tmode 0111 forces d1 = -1, and both comparators high in cycle 6 count 0:
    # 512 - 257 - 64 + 32 + 4 - 2 + 0.5 = 225.5, which rounds up
    assert logic.expected_code(VECTOR) == 226
    assert correction.code([-1, 0, -1, 1, 0, 0, 1, -1, 0, 1, 0], 16, -8) == 226


def test_agreeing_output_has_no_failure():
    assert logic.failures(logic.parse(printed()), [VECTOR], [0]) == []


def test_wrong_level_and_code_are_counted():
    assert len(logic.failures(logic.parse(printed(flip=(3, 2))), [VECTOR], [0])) == 1
    assert len(logic.failures(logic.parse(printed(code=225)), [VECTOR], [0])) == 1


@pytest.mark.parametrize("name", sequence.DECISION_OUTPUTS)
def test_wrong_decision_output_is_counted(name):
    found = logic.failures(logic.parse(printed(flip=(6, 4), column=NAMES.index(name))), [VECTOR], [0])
    assert len(found) == 1 and f"{name} = " in found[0]


def test_missing_sample_is_a_failure():
    text = "".join(line + "\n" for line in printed().splitlines() if not line.startswith("L 0 7 3 "))
    assert logic.failures(logic.parse(text), [VECTOR], [0]) == ["no sample in conversion 0 clock 7 state 3"]


def test_truncated_output_fails():
    with pytest.raises(logic.LogicError):
        logic.parse(printed(end=False))


def test_garbled_output_fails():
    with pytest.raises(logic.LogicError):
        logic.parse(printed().replace("L 0 5 1 ", "L 0 five 1 "))
    with pytest.raises(logic.LogicError):
        logic.parse(printed().replace("L 0 5 1 ", "L 0 5 1 10"))


def reset_printed(window=None, after=None, pulses=logic.RESET_PULSES, end=True):
    """What logic_reset_tb prints, with every output at its reset value unless given."""
    expected = logic.reset_values()
    names = list(expected)
    resting = "".join(expected[name] for name in names)
    lines = [f"W {window or resting}", f"W {resting}", f"U {after or resting}", "names " + " ".join(names),
             f"pulses {pulses}"]
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n", names, resting


def test_reset_values_pass():
    text, _, _ = reset_printed()
    assert logic.reset_unknowns(text) == []


def test_reset_value_left_or_unknown_is_named():
    _, names, resting = reset_printed()
    drdy = names.index("drdy")
    dacz = names.index("DACZ")
    flipped = resting[:drdy] + "1" + resting[drdy + 1:]
    assert logic.reset_unknowns(reset_printed(window=flipped)[0]) == ["drdy"]
    lowered = resting[:dacz] + "0" + resting[dacz + 1:]
    assert logic.reset_unknowns(reset_printed(window=lowered)[0]) == ["DACZ"]
    unknown = resting[:drdy] + "x" + resting[drdy + 1:]
    assert logic.reset_unknowns(reset_printed(window=unknown)[0]) == ["drdy"]
    # after the window only unknowns count
    assert logic.reset_unknowns(reset_printed(after=flipped)[0]) == []
    assert logic.reset_unknowns(reset_printed(after=unknown)[0]) == ["drdy"]


@pytest.mark.parametrize("case", ["end", "pulses", "garbled"])
def test_reset_output_incomplete_fails(case):
    _, _, resting = reset_printed()
    text = {"end": reset_printed(end=False)[0],
            "pulses": reset_printed(pulses=logic.RESET_PULSES - 1)[0],
            "garbled": reset_printed(window=resting[:-1])[0]}[case]
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(text)


def test_vectors_are_fixed_and_cover_ties():
    found, watched = logic.vectors()
    again, _ = logic.vectors()
    assert found == again and set(watched) <= set(range(len(found)))
    ties = [v for v in found if logic.is_tie(sequence.adder_decisions(v[3], v[0]), v[1], v[2])]
    assert len(ties) >= len(logic.TIE_HEADS)
    assert {logic.expected_code(v) for v in found} >= {0, 1023}
    assert any(sequence.BOTH in v[3] for v in found)


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus Verilog is not installed")
def test_short_run_agrees(tmp_path):
    found = [VECTOR, (0, 127, -128, [1] * 11), (0b0101, -128, 127, [-1] * 11), (0, 0, 0, [0] * 9 + [1, 0])]
    logic.write_vectors(tmp_path / "vectors.txt", found, range(len(found)))
    run = logic.parse(logic.simulate(logic.TESTBENCH, tmp_path, "logic_tb", [f"+vectors={tmp_path / 'vectors.txt'}"]))
    assert logic.failures(run, found, range(len(found))) == []
    assert logic.reset_unknowns(logic.simulate(logic.RESET_TESTBENCH, tmp_path, "logic_reset_tb")) == []


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus Verilog is not installed")
def test_reset_test_catches_a_register_without_reset(tmp_path):
    # done_q without reset is flushed by the phases while rst_n is held, so only its reset
    # pulses shorter than a clock show it
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(logic.DESIGN, copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(UNRESET)], check=True)
    text = logic.simulate(logic.RESET_TESTBENCH, tmp_path, "logic_reset_tb", design=copy / "rtl" / "pincyc_seq.sv")
    assert logic.reset_unknowns(text) == ["drdy"]


# ---------------------------------------------------------------- flow measurement

STA_OUTPUT = """\
min_delay/hold group gated clock

Endpoint                               Delay   Delay   Slack
core/_1041_/A (sg13g2_and2_1)         828.66  829.21    0.55 (MET)
core/_1085_/A (sg13g2_or4_1)            5.96  422.18  416.22 (MET)

max_delay/setup group gated clock

core/_1041_/A (sg13g2_and2_1)         838.02  829.96    8.06 (MET)

max_delay/setup group P2

core/sum_q[12]$_DFFE_NN0P_/D (sg13g2_dfrbpq_1)  828.71  423.57  405.14 (MET)
worst slack max 8.0620
worst slack min 0.2856
end
"""


def test_timing_known_answer():
    assert flow.timing(STA_OUTPUT) == (8.062, 0.2856, 2)


@pytest.mark.parametrize("text", [
    STA_OUTPUT.replace("end\n", ""),
    STA_OUTPUT.replace("worst slack min 0.2856\n", ""),
    STA_OUTPUT.replace("0.2856", "INF"),
    STA_OUTPUT.replace("0.2856", "1e30"),
])
def test_timing_garbled_or_missing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.timing(text)


def test_route_violations(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 3}')
    assert flow.route_violations(metrics) == 3
    metrics.write_text('{"detailedroute__route__drc_errors__iter:0": 3}')
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "missing.json")


def test_wrapper_puts_a_clock_pin_on_every_gated_output():
    header = "module pincyc_seq (clk, dout, " + ", ".join(flow.GATED) + ");\n input clk;\n output [9:0] dout;\n"
    header += "".join(f" output {name};\n" for name in flow.GATED)
    text = flow.wrapper(header + "endmodule\n", "top")
    assert text.count(f"{flow.SINK_CELL} sink_") == len(flow.GATED)
    assert "output [9:0] dout;" in text and ".dout(dout)" in text
    with pytest.raises(flow.FlowError):
        flow.wrapper(header.replace(" output SIN;\n", "").replace(" SIN,", ""), "top")
