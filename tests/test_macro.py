# ----------------------------------------------------------------
# test_macro.py : the sequencer behind its d_cosim bridges
# ----------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from benches import phases, waves
from pincyc import sequence

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "rtl" / "pincyc_cosim.v"
MACRO = ROOT / "spice" / "pincyc.spice"
COSIM = ROOT / "build" / "verilator"
HEADERS = COSIM / "work" / "pincyc_cosim_obj_dir"


def bracketed(text, instance):
    """The two node lists of an XSPICE instance, joined over continuation lines."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^{instance}\s*\[([^\]]*)\]\s*\[([^\]]*)\]\s*(\S+)", joined, re.M)
    if not found:
        raise ValueError(f"no instance {instance}")
    return found.group(1).split(), found.group(2).split(), found.group(3)


def wrapper_outputs():
    """Output names of the wrapper in vector order, from its port map."""
    text = WRAPPER.read_text()
    found = {int(index): name for name, index in re.findall(r"\.(\w+)\s*\(outs\[(\d+)\]\)", text)}
    bits = re.search(r"\.dout\s*\(\{([^}]*)\}\)", text).group(1)
    for k, index in enumerate(reversed(re.findall(r"outs\[(\d+)\]", bits))):
        found[int(index)] = f"DOUT{k}"
    return [found[k] for k in range(len(found))]


def reset_high():
    mask = int(re.search(r"RESET_HIGH = 66'h([0-9a-f]+)", WRAPPER.read_text()).group(1), 16)
    outputs = wrapper_outputs()
    return {outputs[k] for k in range(len(outputs)) if mask >> k & 1}


def test_headers_give_one_input_vector_and_narrow_outputs():
    inputs = (HEADERS / "inputs.h").read_text()
    outputs = (HEADERS / "outputs.h").read_text()
    assert re.findall(r"VL_DATA\(\w*,(\w+),(\d+),(\d+)\)", inputs) == [("in", "27", "0")]
    ports = re.findall(r"VL_DATA\(\w*,(\w+),(\d+),(\d+)\)", outputs)
    assert [name for name, _, _ in ports] == ["controls_a", "controls_b", "controls_c"]
    assert all(int(msb) - int(lsb) + 1 <= 31 for _, msb, lsb in ports)


def test_spice_lists_follow_the_wrapper():
    text = MACRO.read_text()
    _, outputs, model = bracketed(text, "acosim")
    assert model == "pincyc_seq_cosim"
    assert outputs == ["d_" + name.lower() for name in wrapper_outputs()]


def test_inverted_bridges_carry_the_reset_high_outputs():
    high = {name for name, level in sequence.reset_levels().items() if level} | {"DACZ"}
    assert reset_high() == high
    inverted, _, model = bracketed(MACRO.read_text(), "abridge_inv")
    assert model == "pincyc_edge_inverted"
    assert {node[2:].upper() for node in inverted} == high


# ---------------------------------------------------------------- the logic alone in ngspice

def logic_deck(folder, schedule, stop_ns):
    """The macro's bridges and sequencer with bench phases in place of phase_gen."""
    text = MACRO.read_text()
    start = text.index("abridge_in [")
    end = text.index("* ---------------- routed loads")
    logic = text[start:end]
    models = "\n".join(line for line in text.splitlines() if line.startswith(".model"))
    drive = text[text.index(".subckt pincyc_drive"):]
    windows = schedule.windows()
    sources = [f"vclk CLK 0 pwl({phases.pwl(schedule.clock_windows())})",
               f"vrst RSTB 0 pwl({phases.pwl([(100, stop_ns + 10)])})"]
    for name, pin in (("P1", "P1"), ("P1E", "P1"), ("P2", "P2"), ("P2E", "P2")):
        spans = windows[pin]
        if name.endswith("E"):
            spans = [(start, end - phases.EARLY_NS) for start, end in spans]
        sources.append(f"v{name.lower()} {name} 0 pwl({phases.pwl(spans)})")
    ties = [f"v{name.lower()} {name} 0 0" for name in
            ["UP", "DN"] + [f"TRIM1_{b}" for b in range(8)] + [f"TRIM2_{b}" for b in range(8)]
            + [f"TMODE{b}" for b in range(4)]]
    names = ["ORST", "SIN", "ASUM0", "ADAC0", "BOUT4", "AHLD0", "DACZ", "DRDY"]
    return f"""macro logic test
.param vdd=1.2
vdd VDD 0 1.2
vss VSS 0 0
{chr(10).join(sources + ties)}
{logic}
.include {COSIM / 'pincyc_cosim.spice'}
{models}
{''.join(f'c{n.lower()} {n} 0 20f{chr(10)}' for n in names)}
{drive}
.tran 1n {stop_ns}n
.control
set wr_singlescale
set wr_vecnames
run
wrdata {folder / 'logic.dat'} {' '.join(f'v({n.lower()})' for n in names)}
.endc
.end
""", names


@pytest.mark.skipif(not (COSIM / "pincyc_cosim.so").is_file(), reason="make cosim has not run")
def test_levels_follow_the_model_sequencer(tmp_path):
    schedule = phases.Schedule(reset_clocks=3)
    stop = float(schedule.start(phases.CLOCKS) + schedule.half_ns) + 50
    deck, names = logic_deck(tmp_path, schedule, stop)
    (tmp_path / "logic.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    wave = waves.read_wrdata(tmp_path / "logic.dat", [f"v({n.lower()})" for n in names])

    # reset holds from time zero, so R is in force before the first edge
    for name in names:
        level = waves.level(wave["time"], wave[f"v({name.lower()})"], 1e-9, 1.2)
        expected = 1 if name == "DACZ" else sequence.reset_levels().get(name, 0)
        assert level == expected, name

    # then each control follows the model's sequencer in the middle of each phase
    for clock in (1, 2, 5, 11):
        for state, at in (("p1e", schedule.start(clock) + 200), ("p2e", schedule.sample_ns(clock))):
            expected = sequence.levels(clock, state)
            for name in names[:6]:
                found = waves.level(wave["time"], wave[f"v({name.lower()})"], float(at) * 1e-9, 1.2)
                assert found == expected[name], (name, clock, state)
