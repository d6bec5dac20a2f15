# ----------------------------------------------------------------
# flow.py : OpenROAD flow and sign-off timing of pincyc_seq
# ----------------------------------------------------------------
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from pincyc import sequence

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "pincyc_seq"
PLATFORM = "ihp-sg13g2"
FLOW_MINUTES = 60
STA_MINUTES = 10

# Liberty of each corner judged, one at a time
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The kit has no slow cold Liberty, so the logic delays of ss_cold are not timed.
NO_COLD = "the kit's Liberty has no slow cold corner (slow 1.08 V 125 C, fast 1.32 V -40 C)"
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"

# Outputs that a phase gates. BS1 and BS0 come straight from registers, and a control that the
# model never asserts (AOUT0, since piece 0 never resamples) is tied off.
GATED = [name for name in sequence.CONTROLS
         if name not in ("BS1", "BS0") and name not in sequence.constant_controls()] + ["DACP", "DACN", "DACZ"]
PHASES = ("p1", "p1e", "p2", "p2e")
SINK_CELL = "sg13g2_dfrbpq_1"

# input nets whose routed load the macro carries, by the node names of the macro
LOADS = {"clk": "CLK", "p1": "P1", "p1e": "P1E", "p2": "P2", "p2e": "P2E", "up": "UP", "dn": "DN"}
LOADS_FILE = ROOT / "spice" / "pincyc_seq_loads.spice"

# drive of the gated outputs' cells: 20 fF load and a 0.1 ns input edge, typical Liberty
DRIVE_LOAD_PF = 0.020
DRIVE_INPUT_NS = 0.1
# an RC edge from 20-80% (the kit's slew thresholds) to 10-90%
EDGE_10_90 = math.log(9) / math.log(4)


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").exists():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def work_folder():
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    folder = base / "flow"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run(command, log, minutes, environment=None):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT,
                              env=environment, timeout=minutes * 60)
    if done.returncode != 0:
        raise FlowError(f"{Path(command[-1]).name} failed with exit code {done.returncode}, see {log}")


# ---------------- measurement ----------------

def route_violations(path):
    """Violations left by detailed routing, from the flow's metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"no routing metrics in {path}: {error}")
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"{path} gives no count of routing violations")
    return value


def module_text(netlist_text, name=DESIGN):
    """The text of one module of a netlist."""
    found = re.search(rf"^module {re.escape(name)}\s*\(.*?^endmodule", netlist_text, re.M | re.S)
    if not found:
        raise FlowError(f"the netlist has no module {name}")
    return found.group(0)


def ports(netlist_text):
    """(direction, name, width) of every port of the netlist's module."""
    found = []
    for direction, width, names in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?([^;]+);",
                                               module_text(netlist_text), re.M):
        for name in names.split(","):
            found.append((direction, name.strip(), width.strip()))
    return found


def wrapper(netlist_text):
    """The routed module with a register clock pin on every phase-gated output."""
    declared = {name for _, name, _ in ports(netlist_text)}
    missing = sorted(set(GATED) - declared)
    if missing:
        raise FlowError(f"the netlist has no output {' '.join(missing)}")
    text = module_text(netlist_text)
    sinks = "".join(f"  {SINK_CELL} sink_{name} (.CLK({name}), .D(1'b0), .RESET_B(1'b1), .Q());\n" for name in GATED)
    return text[:text.rindex("endmodule")] + sinks + "endmodule\n"


def timing(text):
    """Worst setup and hold slack and the number of clock-gating checks of one STA run."""
    if not re.search(r"^end$", text, re.M):
        raise FlowError("the timing run stops early")
    setup = re.findall(r"^worst slack max (\S+)$", text, re.M)
    hold = re.findall(r"^worst slack min (\S+)$", text, re.M)
    if len(setup) != 1 or len(hold) != 1:
        raise FlowError("the timing run gives no worst slack")
    try:
        slacks = float(setup[0]), float(hold[0])
    except ValueError:
        raise FlowError(f"worst slack {setup[0]}, {hold[0]} is not a number")
    if any(abs(value) > 1e6 for value in slacks):
        raise FlowError("the timing run found no constrained path")
    if re.search(r"^Error", text, re.M):
        raise FlowError("the timing run reports an error")
    gating = set()
    for section in re.split(r"^(?=m(?:ax|in)_delay/)", text, flags=re.M):
        if re.match(r"m(?:ax|in)_delay/\w+ group gated clock", section):
            gating |= set(re.findall(r"^(\S+) .*\((?:MET|VIOLATED)\)\s*$", section, re.M))
    return slacks[0], slacks[1], len(gating)


def phase_gates(text):
    """Gated outputs whose phase gates lack a gating check, by name, from one timing run."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["gated"]:
            continue
        try:
            name, gates, unchecked = fields[1], int(fields[2]), int(fields[3])
        except (IndexError, ValueError):
            raise FlowError(f"garbled phase gate line: {line[:80]!r}")
        if len(fields) != 4 + unchecked or not 0 <= unchecked <= gates:
            raise FlowError(f"garbled phase gate line: {line[:80]!r}")
        found[name] = (gates, unchecked)
    missing = sorted(set(GATED) - set(found))
    if missing:
        raise FlowError(f"the timing run gives no phase gate of {' '.join(missing)}")
    without = sorted(name for name, (gates, _) in found.items() if gates == 0)
    if without:
        raise FlowError(f"no phase gate found before {' '.join(without)}")
    return sorted(name for name, (_, unchecked) in found.items() if unchecked)


def phase_delays(text):
    """{(phase, output): (latest, earliest)} in ns from one timing run."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["phase"]:
            continue
        try:
            if len(fields) != 5 or fields[1] not in PHASES:
                raise ValueError("fields")
            latest, earliest = float(fields[3]), float(fields[4])
        except ValueError:
            raise FlowError(f"garbled phase delay line: {line[:80]!r}")
        if not 0 <= earliest <= latest < 1e3:
            raise FlowError(f"phase delays out of order: {line[:80]!r}")
        found[(fields[1], fields[2])] = (latest, earliest)
    missing = sorted(set(GATED) - {output for _, output in found})
    if missing:
        raise FlowError(f"no phase reaches {' '.join(missing)}")
    return found


def phase_skew(delays):
    """Worst skew between outputs of different phases: the latest of one less the earliest of another."""
    groups = {}
    for (phase, _), (latest, earliest) in delays.items():
        late, early = groups.get(phase, (-math.inf, math.inf))
        groups[phase] = (max(late, latest), min(early, earliest))
    if len(groups) < 2:
        raise FlowError("phase delays of fewer than two phases")
    return max(groups[one][0] - groups[other][1] for one in groups for other in groups if one != other)


def net_loads(text):
    """{net: (pin, wire) capacitance in fF} from the net reports of a timing run."""
    found = {}
    number = r"(\d[\d.]*(?:e[-+]?\d+)?)"
    pattern = (rf"^Net (\S+)\n Pin capacitance: {number}(?:-{number})?\n"
               rf" Wire capacitance: {number}(?:-{number})?$")
    for name, pin_low, pin_high, wire_low, wire_high in re.findall(pattern, text, re.M):
        try:
            pin = float(pin_high or pin_low) * 1e3
            wire = float(wire_high or wire_low) * 1e3
        except ValueError:
            raise FlowError(f"garbled load of {name}")
        if pin <= 0 or wire < 0:
            raise FlowError(f"load of {name} is not positive")
        found[name] = (pin, wire)
    missing = sorted(set(LOADS) - set(found))
    if missing:
        raise FlowError(f"no load of {' '.join(missing)}")
    return found


# ---------------- drive of the gated outputs ----------------

def liberty_cell(text, cell):
    """The text of one cell of a Liberty file."""
    start = re.search(rf"^\s*cell \(\"?{re.escape(cell)}\"?\)", text, re.M)
    if not start:
        raise FlowError(f"the Liberty has no cell {cell}")
    end = re.search(r"^\s*cell \(", text[start.end():], re.M)
    return text[start.start():start.end() + end.start() if end else len(text)]


def numbers(text):
    return [float(value) for value in re.split(r"[\s,\\\"]+", text) if value]


def interpolate(points, values, x):
    """Linear interpolation on a sorted axis, extrapolated from the end segments."""
    index = max(1, min(len(points) - 1, next((i for i, p in enumerate(points) if p >= x), len(points) - 1)))
    x0, x1 = points[index - 1], points[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (x - x0) / (x1 - x0)


def tables(cell_text, kind):
    """(input edges, loads, rows) of every table of one kind in a cell, load along the rows."""
    found = []
    for body in re.findall(rf"{kind} \(\w+\) \{{(.*?)\}}", cell_text, re.S):
        first = re.search(r'index_1 \("([^"]*)"\)', body)
        second = re.search(r'index_2 \("([^"]*)"\)', body)
        values = re.search(r"values \((.*?)\);", body, re.S)
        if not (first and second and values):
            raise FlowError(f"garbled {kind} table")
        edges, loads, flat = numbers(first.group(1)), numbers(second.group(1)), numbers(values.group(1))
        if len(flat) != len(edges) * len(loads):
            raise FlowError(f"{kind} table of {len(flat)} values for {len(edges)} x {len(loads)}")
        found.append((edges, loads, [flat[i * len(loads):(i + 1) * len(loads)] for i in range(len(edges))]))
    if not found:
        raise FlowError(f"no {kind} table")
    return found


def drive(liberty_text, cell):
    """Output resistance in kohm and 10-90% edge in ns of a cell into DRIVE_LOAD_PF, worst arc."""
    # An RC edge takes R C ln 4 from 20% to 80%, so the transition's slope against load gives R.
    text = liberty_cell(liberty_text, cell)
    worst_resistance = worst_edge = 0.0
    for kind in ("rise_transition", "fall_transition"):
        for edges, loads, rows in tables(text, kind):
            column = [interpolate(edges, [row[j] for row in rows], DRIVE_INPUT_NS) for j in range(len(loads))]
            edge = interpolate(loads, column, DRIVE_LOAD_PF)
            index = max(1, min(len(loads) - 1, next(i for i, load in enumerate(loads + [math.inf])
                                                    if load >= DRIVE_LOAD_PF)))
            slope = (column[index] - column[index - 1]) / (loads[index] - loads[index - 1])
            worst_edge = max(worst_edge, edge * EDGE_10_90)
            worst_resistance = max(worst_resistance, slope / math.log(4))
    return worst_resistance, worst_edge


def output_drivers(netlist_text):
    """{output: cell} of the cells whose output pin drives each gated output."""
    found = {}
    for cell, name, pins in re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", module_text(netlist_text), re.M | re.S):
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", pins):
            if pin in ("X", "Y", "Q") and net.strip() in GATED:
                found[net.strip()] = cell
    missing = sorted(set(GATED) - set(found))
    if missing:
        raise FlowError(f"no cell drives {' '.join(missing)}")
    return found


def loads_deck(loads, drives):
    """The committed load file: one capacitor a net, and the drive of the gated outputs' cells."""
    resistance = max(value[0] for value in drives.values())
    edge = max(value[1] for value in drives.values())
    lines = ["* pincyc_seq_loads.spice : routed loads of the sequencer's inputs",
             "* Generated by the flow bench (signoff sim signoff/pincyc.toml flow, which runs",
             "* python3 -m benches.flow); do not edit.",
             f"* Flow run: design {DESIGN}, platform {PLATFORM}, stock OpenROAD flow with flow/config.mk.",
             "* Wire capacitance from the flow's OpenRCX extraction of the routed design (the",
             "* platform's only extraction model), pin capacitance from the typical Liberty",
             "* (1.20 V, 25 C). Each capacitor is the net's total, to VSS of the including subcircuit.",
             f"* Cells driving the gated outputs ({', '.join(sorted(drives))}), typical Liberty:",
             f"* output resistance {resistance:.2f} kohm, 10-90% edge {edge:.3f} ns into "
             f"{DRIVE_LOAD_PF * 1e3:.0f} fF (worst of rise and fall, {DRIVE_INPUT_NS} ns input edge)."]
    for net, node in LOADS.items():
        pin, wire = loads[net]
        lines.append(f"cload_{net:<4} {node:<4} VSS  {pin + wire:.1f}f")
    return "\n".join(lines) + "\n"


# ---------------- bench ----------------

def timing_run(home, work, results, liberty, name):
    platform = home / "platforms" / PLATFORM
    environment = dict(os.environ,
                       STA_LEF=f"{platform / 'lef' / 'sg13g2_tech.lef'} {platform / 'lef' / 'sg13g2_stdcell.lef'}",
                       STA_LIBERTY=str(platform / "lib" / liberty), STA_NETLIST=str(work / f"{DESIGN}_sta.v"),
                       STA_TOP=DESIGN, STA_GATED=" ".join(GATED),
                       STA_LOADS=" ".join(LOADS),
                       STA_SPEF=str(results / "6_final.spef"), STA_SDC=str(FLOW / "pincyc_seq.sdc"))
    log = work / f"sta_{name}.log"
    run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], log, STA_MINUTES, environment)
    return log.read_text()


def main():
    home = flow_home()
    work = work_folder()
    run(["bash", str(FLOW / "run.sh"), str(work)], work / "flow.log", FLOW_MINUTES)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(logs / "5_2_route.json")

    netlist_text = (results / "6_final.v").read_text()
    (work / f"{DESIGN}_sta.v").write_text(wrapper(netlist_text))
    slacks, unchecked, skews, latest = {}, set(), {}, {}
    print(NO_COLD, file=sys.stderr)
    for corner, liberty in CORNERS.items():
        text = timing_run(home, work, results, liberty, corner)
        slacks[corner] = timing(text)
        unchecked |= set(phase_gates(text))
        delays = phase_delays(text)
        skews[corner] = phase_skew(delays)
        latest[corner] = max(value[0] for value in delays.values())
        print(f"{corner}: setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns, "
              f"{slacks[corner][2]} clock-gating checks, phase skew {skews[corner]:.3f} ns, "
              f"latest phase to output {latest[corner]:.3f} ns", file=sys.stderr)
        if slacks[corner][2] == 0:
            raise FlowError(f"no clock-gating check at {corner}")
    if unchecked:
        print(f"outputs with an unchecked phase gate: {' '.join(sorted(unchecked))}", file=sys.stderr)

    # loads of the input nets and drive of the gated outputs at the typical Liberty
    platform = home / "platforms" / PLATFORM
    loads = net_loads(timing_run(home, work, results, TYPICAL, "typical"))
    typical = (platform / "lib" / TYPICAL).read_text()
    drives = {cell: drive(typical, cell) for cell in set(output_drivers(netlist_text).values())}
    LOADS_FILE.write_text(loads_deck(loads, drives))
    for net, (pin, wire) in loads.items():
        print(f"{net}: pin {pin:.1f} fF, wire {wire:.1f} fF", file=sys.stderr)
    for cell, (cell_resistance, cell_edge) in sorted(drives.items()):
        print(f"{cell}: {cell_resistance:.2f} kohm, {cell_edge:.3f} ns 10-90% into "
              f"{DRIVE_LOAD_PF * 1e3:.0f} fF", file=sys.stderr)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time of the flow and its timing: {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(value[0] for value in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(value[1] for value in slacks.values()):.3f}")
    print(f"gating_checks = {min(value[2] for value in slacks.values())}")
    print(f"unchecked_phase_gates = {len(unchecked)}")
    print(f"phase_skew_ns = {max(skews.values()):.3f}")
    print(f"phase_delay_max_ns = {max(latest.values()):.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
