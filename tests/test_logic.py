# ----------------------------------------------------------------
# test_logic.py : logic bench measurement and testbenches
# ----------------------------------------------------------------
import math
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
    other = "module phase_and (phase, gated);\n input phase;\n output gated;\nendmodule\n"
    text = flow.wrapper(other + header + "endmodule\n")
    assert text.count(f"{flow.SINK_CELL} sink_") == len(flow.GATED)
    assert text.startswith("module pincyc_seq (") and text.rstrip().endswith("endmodule")
    assert "output [9:0] dout;" in text and "phase_and" not in text
    with pytest.raises(flow.FlowError):
        flow.wrapper(header.replace(" output SIN;\n", "").replace(" SIN,", "") + "endmodule\n")
    with pytest.raises(flow.FlowError):
        flow.wrapper(other)


# ---------------------------------------------------------------- phase gates, delays and loads

def gate_lines(unchecked=()):
    lines = []
    for name in flow.GATED:
        missing = [f"core/{name}_gate" for _ in range(1) if name in unchecked]
        lines.append(f"gated {name} 2 {len(missing)} {' '.join(missing)}".rstrip())
    return "\n".join(lines) + "\n"


def test_phase_gates_known_answer():
    assert flow.phase_gates(gate_lines()) == []
    assert flow.phase_gates(gate_lines(("ORST", "AHLD0"))) == ["AHLD0", "ORST"]


@pytest.mark.parametrize("text", [
    gate_lines().replace("gated SIN 2 0\n", ""),
    gate_lines().replace("gated SIN 2 0", "gated SIN 0 0"),
    gate_lines().replace("gated SIN 2 0", "gated SIN 2 1"),
    gate_lines().replace("gated SIN 2 0", "gated SIN two 0"),
])
def test_phase_gates_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.phase_gates(text)


def delay_lines(late=0.9, early=0.3, skewed=None):
    lines = []
    for name in flow.GATED:
        phase = "p2" if name.startswith(("ADAC", "DAC")) else "p1"
        latest = late + (skewed if skewed and phase == "p2" else 0.0)
        lines.append(f"phase {phase} {name} {latest:.4f} {early:.4f}")
    return "\n".join(lines) + "\n"


def test_phase_skew_known_answer():
    # one group late by 2.5 ns: 0.9 + 2.5 - 0.3 whichever group is named first
    assert flow.phase_skew(flow.phase_delays(delay_lines())) == pytest.approx(0.6)
    assert flow.phase_skew(flow.phase_delays(delay_lines(skewed=2.5))) == pytest.approx(3.1)
    both = {("p1", "SIN"): (0.5, 0.4), ("p2", "ADAC0"): (3.0, 0.2)}
    assert flow.phase_skew(both) == pytest.approx(2.6)
    assert flow.phase_skew(dict(reversed(list(both.items())))) == pytest.approx(2.6)


@pytest.mark.parametrize("text", [
    delay_lines().replace("phase p1 SIN", "phase p3 SIN"),
    delay_lines().replace("phase p1 SIN 0.9000 0.3000", "phase p1 SIN 0.2000 0.3000"),
    delay_lines().replace("phase p1 SIN 0.9000", "phase p1 SIN INF"),
    "".join(line + "\n" for line in delay_lines().splitlines() if " ORST " not in line),
])
def test_phase_delays_garbled_or_missing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.phase_delays(text)


def test_phase_skew_needs_two_phases():
    with pytest.raises(flow.FlowError):
        flow.phase_skew({("p1", "SIN"): (0.5, 0.4)})


def load_report(wire="0.012500"):
    blocks = []
    for net in flow.LOADS:
        blocks.append(f"Net {net}\n Pin capacitance: 0.100000-0.120000\n Wire capacitance: {wire}\n"
                      f" Total capacitance: 0.1125-0.1325\n")
    return "".join(blocks)


def test_net_loads_known_answer():
    loads = flow.net_loads(load_report())
    assert loads["p2"] == pytest.approx((120.0, 12.5))
    assert flow.net_loads(load_report("0.010000-0.012000"))["up"] == pytest.approx((120.0, 12.0))


@pytest.mark.parametrize("text", [load_report().replace("Net dn", "Net other"), load_report("-0.01")])
def test_net_loads_missing_fails(text):
    with pytest.raises(flow.FlowError):
        flow.net_loads(text)


def liberty(rise, fall):
    """A cell whose transition grows linearly with load: rise and fall in ns per pF."""
    def table(kind, slope):
        loads = (0.001, 0.0234, 0.039)
        row = ", ".join(f"{0.01 + slope * load:.6f}" for load in loads)
        return (f"        {kind} (TIMING_DELAY_2x3) {{\n          index_1 (\"0.0186, 0.5\");\n"
                f"          index_2 (\"{', '.join(str(load) for load in loads)}\");\n"
                f"          values ( \\\n            \"{row}\", \\\n            \"{row}\" \\\n          );\n        }}\n")
    return ("library (kit) {\n  cell (sg13g2_test_1) {\n    pin (Y) {\n      timing () {\n"
            + table("rise_transition", rise) + table("fall_transition", fall)
            + "      }\n    }\n  }\n  cell (sg13g2_other_1) {\n  }\n}\n")


def test_drive_known_answer():
    # 20-80% slope of 2.772 ns/pF is 2 kohm; the edge at 20 fF is (0.01 + 0.0554) * ln 9 / ln 4
    resistance, edge = flow.drive(liberty(2 * math.log(4), 1.0), "sg13g2_test_1")
    assert resistance == pytest.approx(2.0, rel=1e-3)
    assert edge == pytest.approx((0.01 + 2 * math.log(4) * 0.020) * flow.EDGE_10_90, rel=1e-3)
    # the worst of rise and fall, in either order
    assert flow.drive(liberty(1.0, 2 * math.log(4)), "sg13g2_test_1")[0] == pytest.approx(2.0, rel=1e-3)


def test_drive_missing_cell_or_table_fails():
    with pytest.raises(flow.FlowError):
        flow.drive(liberty(1.0, 1.0), "sg13g2_missing_1")
    with pytest.raises(flow.FlowError):
        flow.drive(liberty(1.0, 1.0), "sg13g2_other_1")


def test_output_drivers_and_deck():
    cells = "".join(f"  sg13g2_and2_1 \\gate_{name} (.A(p1), .B(sel), .X({name}));\n" for name in flow.GATED)
    netlist = f"module pincyc_seq (p1);\n  input p1;\n{cells}endmodule\n"
    assert set(flow.output_drivers(netlist).values()) == {"sg13g2_and2_1"}
    with pytest.raises(flow.FlowError):
        flow.output_drivers(netlist.replace(".X(SIN)", ".X(other)"))
    deck = flow.loads_deck({net: (100.0, 23.45) for net in flow.LOADS},
                           {"sg13g2_buf_1": (2.5, 0.2), "sg13g2_and2_1": (2.75, 0.15)})
    assert "cload_p1   P1   VSS  123.5f" in deck.splitlines()
    assert deck.startswith("* pincyc_seq_loads.spice") and "Generated" in deck
    assert "output resistance 2.75 kohm, 10-90% edge 0.200 ns" in deck.replace("\n* ", " ")
