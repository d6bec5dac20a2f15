# ----------------------------------------------------------------
# flow.py : OpenROAD flow and sign-off timing of pincyc_seq
# ----------------------------------------------------------------
import json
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

# outputs that a phase gates; BS1 and BS0 come straight from registers
GATED = [name for name in sequence.CONTROLS if name not in ("BS1", "BS0")]
SINK_CELL = "sg13g2_dfrbpq_1"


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


def ports(netlist_text):
    """(direction, name, width) of every port of the netlist's module."""
    found = []
    for direction, width, names in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\]\s+)?([^;]+);",
                                               netlist_text, re.M):
        for name in names.split(","):
            found.append((direction, name.strip(), width.strip()))
    return found


def wrapper(netlist_text, top):
    """The routed module with a register clock pin on every phase-gated output."""
    declared = ports(netlist_text)
    names = {name for _, name, _ in declared}
    missing = sorted(set(GATED) - names)
    if missing:
        raise FlowError(f"the netlist has no output {' '.join(missing)}")
    lines = [f"module {top} ({', '.join(name for _, name, _ in declared)});"]
    for direction, name, width in declared:
        lines.append(f"  {direction} {width + ' ' if width else ''}{name};")
    lines.append(f"  {DESIGN} core ({', '.join(f'.{name}({name})' for _, name, _ in declared)});")
    for name in GATED:
        lines.append(f"  {SINK_CELL} sink_{name} (.CLK({name}), .D(1'b0), .RESET_B(1'b1), .Q());")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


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
    gating = set()
    for section in re.split(r"^(?=m(?:ax|in)_delay/)", text, flags=re.M):
        if re.match(r"m(?:ax|in)_delay/\w+ group gated clock", section):
            gating |= set(re.findall(r"^(\S+) .*\((?:MET|VIOLATED)\)\s*$", section, re.M))
    return slacks[0], slacks[1], len(gating)


# ---------------- bench ----------------

def main():
    home = flow_home()
    work = work_folder()
    run(["bash", str(FLOW / "run.sh"), str(work)], work / "flow.log", FLOW_MINUTES)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(logs / "5_2_route.json")

    netlist = results / "6_final.v"
    top = f"{DESIGN}_sta"
    (work / f"{top}.v").write_text(wrapper(netlist.read_text(), top))
    platform = home / "platforms" / PLATFORM
    slacks = {}
    for corner, liberty in CORNERS.items():
        environment = dict(os.environ,
                           STA_LEF=f"{platform / 'lef' / 'sg13g2_tech.lef'} {platform / 'lef' / 'sg13g2_stdcell.lef'}",
                           STA_LIBERTY=str(platform / "lib" / liberty), STA_NETLIST=str(netlist),
                           STA_WRAPPER=str(work / f"{top}.v"), STA_TOP=top,
                           STA_SPEF=str(results / "6_final.spef"), STA_SDC=str(FLOW / "pincyc_seq.sdc"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], log, STA_MINUTES, environment)
        slacks[corner] = timing(log.read_text())
        print(f"{corner}: setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns, "
              f"{slacks[corner][2]} clock-gating checks", file=sys.stderr)
        if slacks[corner][2] == 0:
            raise FlowError(f"no clock-gating check at {corner}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time of the flow and its timing: {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(value[0] for value in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(value[1] for value in slacks.values()):.3f}")
    print(f"gating_checks = {min(value[2] for value in slacks.values())}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
