# ----------------------------------------------------------------
# settle.py : settling of every MDAC capacitor set
# ----------------------------------------------------------------
import math
import resource
import sys

from pincyc import correction

from . import phases, rig, spice, waves

SLOW = 8
PROBES = ["v(outp)", "v(outn)"]
CONTROLS = [name for name in phases.CONTROLS if name != "STROBE"]
REFERENCE_V = rig.REFP_V - rig.REFN_V
AMPLIFY_CYCLES = 10
KINDS = ("amplify", "hold")

# ---------------- stimulus ----------------
# Each run holds two conversions, each with its own input and the decisions driven on the DAC
# selects. Conversion 0 carries the row: +0.5 V with d1 = +1 gives the largest first residue
# (+0.5 V), and d = +1 after it keeps the residue at that edge until R. A residue at +/-0.5 V
# leaves no room for a further step, so the smaller sets are measured in conversion 1. There
# 1/6 V with alternating decisions keeps every residue at +/-1/6 V, and each amplify phase from
# cycle 2 on steps the output by 1/3 V, the largest step that can repeat within +/-0.5 V.
STIMULI = (
    (0.5,   (+1,) * AMPLIFY_CYCLES),
    (1 / 6, (+1, -1) * (AMPLIFY_CYCLES // 2)),
)
RESIDUE_LIMIT_V = 0.5

# A residue error doubles every cycle under fixed decisions, and so does a static error at
# the summing nodes, so the measured outputs drift from the ideal ones. Past this limit the
# OTA nears its swing. From the first output past it, the later cycles of that conversion
# are left out of the per-set figures and counted; the row's cycle must stay inside.
MEASURED_LIMIT_V = 0.53

# ---------------- sets ----------------
# units, bias state, and the (conversion, cycle) pairs measured for the set
SETS = (
    (16, "full",    ((0, 1), (1, 1))),
    (8,  "full",    ((1, 2),)),
    (4,  "half",    ((1, 3),)),
    (2,  "half",    ((1, 4),)),
    (1,  "quarter", tuple((1, cycle) for cycle in range(5, AMPLIFY_CYCLES + 1))),
)
ROW = (0, 1)
MEASURED = sorted({pair for units, bias, pairs in SETS for pair in pairs})


# ---------------- stimulus checks ----------------

def residues(vin, decisions, reference=REFERENCE_V):
    """Ideal residues x2, x3, ... of a driven decision sequence."""
    found, residue = [], vin
    for decision in decisions:
        if decision not in (-1, 0, 1):
            raise ValueError(f"decision {decision!r} is not -1, 0 or +1")
        residue = 2 * residue - decision * reference
        found.append(residue)
    return found


def steps(vin, decisions, reference=REFERENCE_V):
    """Output step of each amplify phase; cycle 1 starts from the reset output (0 V)."""
    found = residues(vin, decisions, reference)
    return [b - a for a, b in zip([0.0] + found, found)]


def check_stimuli(stimuli=STIMULI, limit=RESIDUE_LIMIT_V):
    for vin, decisions in stimuli:
        if len(decisions) != AMPLIFY_CYCLES:
            raise ValueError(f"{len(decisions)} decisions for {AMPLIFY_CYCLES} amplify cycles")
        if any(abs(x) > limit + 1e-12 for x in residues(vin, decisions)):
            raise ValueError(f"{vin:.4f} V with decisions {decisions} leaves +/-{limit} V")


# ---------------- deck ----------------

def schedule(slow, stimuli=STIMULI):
    return phases.Schedule(period_ns=phases.PERIOD_NS * slow, conversions=len(stimuli), preset=True)


def stop_ns(timing):
    """The CLK fall that ends H11 of the last conversion."""
    return float(timing.start(phases.CLOCKS - 1, timing.conversions - 1) + timing.half_ns)


def instant_ns(timing, kind, conversion, cycle):
    """1 ns before an early phase ends: A leaves the summing node (amplify) or samples the output (hold)."""
    if kind == "amplify":
        end = timing.phase(cycle, "P2E", conversion)[1]
    elif kind == "hold":
        end = timing.phase(cycle + 1, "P1E", conversion)[1]
    else:
        raise ValueError(f"no phase kind {kind!r}")
    return float(end) - 1


def dac_selects(timing, stimuli=STIMULI):
    """High windows of DACP, DACN and DACZ: each clock's decision is applied in its phase 2."""
    found = {"dacp": [], "dacn": []}
    for conversion, (vin, decisions) in enumerate(stimuli):
        for cycle, decision in enumerate(decisions, 1):
            if decision:
                found["dacp" if decision > 0 else "dacn"].append(timing.phase(cycle, "P2", conversion))
    found["dacz"] = phases.complement(found["dacp"] + found["dacn"], timing.stop_ns)
    return found


def input_sources(timing, stimuli=STIMULI):
    """Each conversion's input, changed at the start of the R clock before it."""
    sources = []
    for sign in (1, -1):
        levels = [rig.VCM_V + sign * vin / 2 for vin, decisions in stimuli]
        points = [f"0 {levels[0]:.9f}"]
        for conversion in range(1, len(stimuli)):
            change = float(timing.start(phases.CLOCKS, conversion - 1))
            points += [f"{change:.3f}n {levels[conversion - 1]:.9f}",
                       f"{change + phases.EDGE_NS:.3f}n {levels[conversion]:.9f}"]
        sources.append(f"pwl({' '.join(points)})")
    return rig.inputs(*sources)


def deck(folder, slow, step=spice.STEP_LIMITS[0], stimuli=STIMULI, header=None):
    timing = schedule(slow, stimuli)
    selects = dac_selects(timing, stimuli)
    controls = " ".join(name.lower() for name in CONTROLS[9:])
    return f"""pincyc mdac_settle: every capacitor set at {1.2 / slow:.3f} MHz
{rig.includes(folder, (), header)}{rig.supplies()}{input_sources(timing, stimuli)}
{rig.phase_sources(timing, CONTROLS)}
* ---------------- DAC selects ----------------
{"".join(rig.driven(name, spans) for name, spans in selects.items())}
* ---------------- MDAC and its bias ----------------
xbias vdd 0 ibias vbp vbpc vbn vbnc vcmi bias
xmdac vdd vdda 0 vinp vinn outp outn vrefp vrefn vcm vcmi
+ vbp vbpc vbn vbnc cmpp cmpn sin orst muxs dacp dacn dacz bs1 bs0 p1 p1b p2 p2b
+ {controls}
+ mdac
* the two comparators' input capacitors behind the multiplexer
xcmpp1 cmpp 0 cap_cmim w=9u l=9u
xcmpp2 cmpp 0 cap_cmim w=9u l=9u
xcmpn1 cmpn 0 cap_cmim w=9u l=9u
xcmpn2 cmpn 0 cap_cmim w=9u l=9u

{rig.transient(stop_ns(timing), step, folder / "settle.dat", PROBES)}"""


# ---------------- measurement ----------------

def outputs(path, slow, pairs=MEASURED, stimuli=STIMULI):
    """Differential output at every measured instant, keyed by (kind, conversion, cycle)."""
    timing = schedule(slow, stimuli)
    wave = waves.read_wrdata(path, PROBES)
    difference = wave["v(outp)"] - wave["v(outn)"]
    found = {}
    for conversion, cycle in pairs:
        for kind in KINDS:
            at = instant_ns(timing, kind, conversion, cycle) * 1e-9
            found[kind, conversion, cycle] = waves.average(wave["time"], difference, at - 0.5e-9, at + 0.5e-9)
    return found


def usable(fast, settled, limit=MEASURED_LIMIT_V):
    """Keys measured before either run's output first left +/-limit, conversion by conversion."""
    found = set()
    for conversion in sorted({key[1] for key in fast}):
        keys = sorted((key for key in fast if key[1] == conversion),
                      key=lambda key: (key[2], KINDS.index(key[0])))
        for key in keys:
            values = (fast[key], settled[key])
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"output at {key} is not a number")
            if not all(abs(value) <= limit for value in values):
                break
            found.add(key)
    if ("amplify", *ROW) not in found:
        raise ValueError(f"output {fast[('amplify', *ROW)]:+.4f} V at the row's cycle lies outside +/-{limit} V")
    return found


def difference(fast, settled, key):
    value = fast[key] - settled[key]
    if not math.isfinite(value):
        raise ValueError(f"output at {key} is not a number")
    return value


def error_lsb(fast, settled):
    """First-cycle residue error referred to the input: the first residue carries twice the input."""
    return abs(fast - settled) / 2 / correction.LSB_VOLTS


def cycle_error_lsb(fast, settled, kind, conversion, cycle):
    """Error a cycle adds, referred to its own input, in LSB.

    The output difference is halved for the cycle's gain, and the difference already present in
    the input that A sampled at the end of the hold before it is removed. Cycle 1 samples VIN,
    which both runs share.
    """
    output = difference(fast, settled, (kind, conversion, cycle))
    carried = difference(fast, settled, ("hold", conversion, cycle - 1)) if cycle > 1 else 0.0
    return (output / 2 - carried) / correction.LSB_VOLTS


def worst(errors):
    """The error of largest magnitude, with its key."""
    if not errors:
        raise ValueError("no errors to pick the worst of")
    key = max(errors, key=lambda name: abs(errors[name]))
    return errors[key], key


def figures(fast, settled, sets=SETS, kept=None):
    """error_lsb of the row, then the worst amplify and hold errors of every set, in LSB.

    kept holds the keys inside the range; a cycle counts only with the hold before it kept.
    """
    def counted(kind, conversion, cycle):
        if kept is None:
            return True
        return (kind, conversion, cycle) in kept and (cycle == 1 or ("hold", conversion, cycle - 1) in kept)

    found = {"error_lsb": error_lsb(fast[("amplify", *ROW)], settled[("amplify", *ROW)])}
    for units, bias, pairs in sets:
        for kind in KINDS:
            errors = {pair: cycle_error_lsb(fast, settled, kind, *pair) for pair in pairs
                      if counted(kind, *pair)}
            if not errors:
                raise ValueError(f"no {kind} cycle of the {units}-unit set lies inside the range")
            found[f"{kind}_error_lsb_{units}"] = abs(worst(errors)[0])
    return found


# ---------------- runs ----------------

def simulate(base, slow):
    folder = base / f"clock_{slow}"
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    attempts = spice.run_steps(lambda step: deck(folder, slow, step), folder / "settle.sp",
                               folder / "settle.log", [folder / "settle.dat"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cpu time at {1.2 / slow:.3f} MHz: {cpu:.1f} s, {attempts} attempt(s)", file=sys.stderr)
    return outputs(folder / "settle.dat", slow)


def report(fast, settled, kept):
    print("differential outputs, and errors in LSB of 0.977 mV referred to each cycle's input",
          file=sys.stderr)
    print("conv cycle units bias     step_v kind     fast_v    slow_v   total  own", file=sys.stderr)
    for units, bias, pairs in SETS:
        for conversion, cycle in pairs:
            step = steps(*STIMULI[conversion])[cycle - 1]
            for kind in KINDS:
                key = (kind, conversion, cycle)
                total = difference(fast, settled, key) / 2 / correction.LSB_VOLTS
                own = cycle_error_lsb(fast, settled, *key)
                mark = "" if key in kept else "  outside the range, left out"
                print(f"{conversion:4d} {cycle:5d} {units:5d} {bias:8s} {step:+.3f} {kind:7s} "
                      f"{fast[key]:+.5f}  {settled[key]:+.5f} {total:+7.3f} {own:+7.3f}{mark}", file=sys.stderr)


def main():
    check_stimuli()
    base = spice.run_folder()
    fast = simulate(base, 1)
    settled = simulate(base, SLOW)
    kept = usable(fast, settled)
    report(fast, settled, kept)
    for name, value in figures(fast, settled, kept=kept).items():
        print(f"{name} = {value:.4f}")
    print(f"outside_range = {len(set(fast) - kept)}")


if __name__ == "__main__":
    spice.main(main, "mdac_settle")
