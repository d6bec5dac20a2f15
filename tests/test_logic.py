# ----------------------------------------------------------------
# test_logic.py : logic bench measurement and testbenches
# ----------------------------------------------------------------
import shutil

import pytest

from benches import flow, logic
from pincyc import correction, sequence

NAMES = list(sequence.CONTROLS) + list(sequence.FORCES)
VECTOR = (0b0111, 16, -8, [1, 0, -1, 1, 0, 0, 1, -1, 0, 1, 0])


def bits(levels):
    return "".join(str(levels[name]) for name in NAMES)


def printed(code=None, flip=None, end=True):
    """What logic_tb prints for one watched conversion that agrees with the model."""
    lines = ["names " + " ".join(NAMES), "vectors 1"]
    for state in range(len(sequence.STATES)):
        lines.append(f"L -1 0 {state} {bits(sequence.reset_levels())}")
    for clock in range(1, sequence.CLOCKS + 1):
        for index, state in enumerate(sequence.STATES):
            sample = bits(sequence.levels(clock, state, VECTOR[0]))
            if flip == (clock, index):
                sample = ("1" if sample[0] == "0" else "0") + sample[1:]
            lines.append(f"L 0 {clock} {index} {sample}")
    lines.append("R 0 0")
    lines.append(f"C 0 1 {logic.expected_code(VECTOR) if code is None else code}")
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def test_forced_vector_known_answer():
    # tmode 0111 forces d1 = -1: 512 - 257 - 64 + 32 + 4 - 2 + 0.5 = 225.5, which rounds up
    assert logic.expected_code(VECTOR) == 226
    assert correction.code([-1] + VECTOR[3][1:], 16, -8) == 226


def test_agreeing_output_has_no_failure():
    assert logic.failures(logic.parse(printed()), [VECTOR], [0]) == []


def test_wrong_level_and_code_are_counted():
    assert len(logic.failures(logic.parse(printed(flip=(3, 2))), [VECTOR], [0])) == 1
    assert len(logic.failures(logic.parse(printed(code=225)), [VECTOR], [0])) == 1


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


def test_reset_unknowns_by_name():
    text = "names SIN dout0 drdy\nunknown 010\nend\n"
    assert logic.reset_unknowns(text) == ["dout0"]
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns("names SIN dout0 drdy\nunknown 01x\nend\n")
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns("names SIN dout0 drdy\nunknown 010\n")


def test_vectors_are_fixed_and_cover_ties():
    found, watched = logic.vectors()
    again, _ = logic.vectors()
    assert found == again and set(watched) <= set(range(len(found)))
    ties = [v for v in found if logic.is_tie(sequence.forced_decisions(v[3], v[0]), v[1], v[2])]
    assert len(ties) >= len(logic.TIE_HEADS)
    assert {logic.expected_code(v) for v in found} >= {0, 1023}


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus Verilog is not installed")
def test_short_run_agrees(tmp_path):
    found = [VECTOR, (0, 127, -128, [1] * 11), (0b0101, -128, 127, [-1] * 11), (0, 0, 0, [0] * 9 + [1, 0])]
    logic.write_vectors(tmp_path / "vectors.txt", found, range(len(found)))
    run = logic.parse(logic.simulate(logic.TESTBENCH, tmp_path, "logic_tb", [f"+vectors={tmp_path / 'vectors.txt'}"]))
    assert logic.failures(run, found, range(len(found))) == []
    assert logic.reset_unknowns(logic.simulate(logic.RESET_TESTBENCH, tmp_path, "logic_reset_tb")) == []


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
