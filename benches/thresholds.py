# ----------------------------------------------------------------
# thresholds.py : input thresholds of the two comparators
# ----------------------------------------------------------------
import math
from fractions import Fraction
from pathlib import Path

from . import phases, rig, spice, waves

REFERENCE_V = rig.REFP_V - rig.REFN_V
COMPARATORS = ("high", "low")
NOMINAL_V = {"high": REFERENCE_V / 4, "low": -REFERENCE_V / 4}

# staircases: the coarse one brackets each threshold, the fine one splits the bracket
COARSE_SPAN_V = 0.08
COARSE_STEP_V = 0.005
FINE_STEP_V = 0.00025

# one strobe per step at the converter's clock, as the converter strobes them
PERIOD_NS = phases.PERIOD_NS
STROBE_RISE_NS = Fraction(phases.STROBE_RANGE_NS[1])
STROBE_FALL_NS = phases.HALF_NS + phases.STROBE_END_NS
READ_BEFORE_FALL_NS = 10
SETTLE_PERIODS = 1

PROBES = ["v(vdd)", "v(up)", "v(upb)", "v(dn)", "v(dnb)"]

# outputs that go high above the threshold and below it
OUTPUTS = {"high": ("v(up)", "v(upb)"), "low": ("v(dnb)", "v(dn)")}


# ---------------- staircases ----------------

def staircase(start_v, stop_v, step_v):
    """Rising input levels from start to stop inclusive."""
    if step_v <= 0 or stop_v <= start_v:
        raise ValueError(f"no rising staircase from {start_v} V to {stop_v} V in {step_v} V")
    count = int(round((stop_v - start_v) / step_v))
    if not math.isclose(start_v + count * step_v, stop_v, abs_tol=step_v * 1e-6):
        raise ValueError(f"{step_v} V does not divide {start_v} V to {stop_v} V")
    return [start_v + index * step_v for index in range(count + 1)]


def coarse_levels():
    return {name: staircase(NOMINAL_V[name] - COARSE_SPAN_V, NOMINAL_V[name] + COARSE_SPAN_V, COARSE_STEP_V)
            for name in COMPARATORS}


def fine_levels(brackets):
    return {name: staircase(*brackets[name], FINE_STEP_V) for name in COMPARATORS}


def schedule(levels):
    """Every step as (comparator, input), the high comparator's staircase first."""
    return [(name, level) for name in COMPARATORS for level in levels[name]]


def step_start_ns(index):
    return (SETTLE_PERIODS + index) * PERIOD_NS


def read_ns(index):
    return step_start_ns(index) + STROBE_FALL_NS - READ_BEFORE_FALL_NS


def input_pwl(steps, sign):
    """One side's input, VCM + sign * vin/2, changed with 1 ns edges at the start of each step's clock."""
    points = [f"0 {rig.VCM_V + sign * steps[0][1] / 2:.9f}"]
    for index in range(1, len(steps)):
        change = float(step_start_ns(index))
        before = rig.VCM_V + sign * steps[index - 1][1] / 2
        after = rig.VCM_V + sign * steps[index][1] / 2
        points += [f"{change:.3f}n {before:.9f}", f"{change + phases.EDGE_NS:.3f}n {after:.9f}"]
    return f"pwl({' '.join(points)})"


# ---------------- deck ----------------

def deck(steps, data):
    period = float(PERIOD_NS)
    rise = float(SETTLE_PERIODS * PERIOD_NS + STROBE_RISE_NS)
    width = float(STROBE_FALL_NS - STROBE_RISE_NS) - phases.EDGE_NS
    stop = float(step_start_ns(len(steps)))
    return f"""pincyc thresholds: both comparators on a staircase of inputs
.include {spice.header()}
* A latch's decision near its trip rests on the integration error, so the
* tolerance is tightened here; at 3e-5 the trips agree with 1e-5.
.option reltol=3e-5
.include {spice.netlist()}

* ---------------- supply and references ----------------
vvdd    vdd      0       {{vdd}}
vvrefp  vrefp_s  0       {rig.REFP_V}
vvrefn  vrefn_s  0       {rig.REFN_V}
rvrefp  vrefp_s  vrefp   100
rvrefn  vrefn_s  vrefn   100

* ---------------- input about VCM through the source resistance ----------------
* The strobe's kickback moves the trip with the impedance behind the
* inputs, by about 10 mV between 0 ohm and 1 kohm, so the inputs have the
* 1 kohm of the converter's bench sources.
vinp_s  inp_s    0       {input_pwl(steps, 1)}
vinn_s  inn_s    0       {input_pwl(steps, -1)}
rinp    inp_s    cmpp    1k
rinn    inn_s    cmpn    1k

* ---------------- strobe, once a clock ----------------
vstrobe strobe   0       pulse(0 {{vdd}} {rise:.3f}n {phases.EDGE_NS}n {phases.EDGE_NS}n {width:.3f}n {period:.4f}n)

* ---------------- ladder and comparators, as in pincyc_core ----------------
xladder vrefp vrefn tapp tapn 0 ref_ladder
xhigh   vdd 0 cmpp cmpn tapp tapn strobe up  upb comparator
xlow    vdd 0 cmpp cmpn tapn tapp strobe dnb dn  comparator
cwup    up       0       3f
cwdn    dn       0       3f
cwupb   upb      0       3f
cwdnb   dnb      0       3f

{rig.transient(stop, "2n", data, PROBES, print_ns=1)}"""


# ---------------- decisions ----------------

def decisions(path, steps):
    """+1 where a step's comparator read above its threshold, -1 below; an unresolved strobe fails."""
    try:
        wave = waves.read_wrdata(path, PROBES)
        time = wave["time"]
        vdd = float(wave["v(vdd)"][-1])
        levels = [[waves.level(time, wave[output], float(read_ns(index)) * 1e-9, vdd) for output in OUTPUTS[name]]
                  for index, (name, level) in enumerate(steps)]
    except waves.WaveError as error:
        raise spice.SpiceError(str(error)) from None
    found = []
    for (name, level), (above, below) in zip(steps, levels):
        if above == below:
            raise spice.SpiceError(f"{path}: {name} comparator unresolved at {level * 1e3:+.3f} mV")
        found.append(1 if above else -1)
    return found


def trip(levels, found):
    """The last input read below and the first read above; the decisions must rise exactly once."""
    if len(levels) != len(found) or not levels:
        raise ValueError(f"{len(found)} decisions for {len(levels)} levels")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ValueError("levels must rise")
    changes = [index for index in range(1, len(found)) if found[index] != found[index - 1]]
    if not changes:
        raise spice.SpiceError(f"no trip found from {levels[0] * 1e3:+.2f} to {levels[-1] * 1e3:+.2f} mV")
    if len(changes) > 1 or found[0] != -1:
        raise spice.SpiceError(f"decisions {found} do not rise once over the staircase")
    return levels[changes[0] - 1], levels[changes[0]]


def brackets(steps, found):
    """Trip bracket of each comparator from one run's decisions."""
    if len(steps) != len(found):
        raise ValueError(f"{len(found)} decisions for {len(steps)} steps")
    result = {}
    for name in COMPARATORS:
        pairs = [(level, decision) for (owner, level), decision in zip(steps, found) if owner == name]
        result[name] = trip([level for level, _ in pairs], [decision for _, decision in pairs])
    return result


def threshold(bracket, step=FINE_STEP_V):
    """Middle of a trip bracket one fine step wide."""
    below, above = bracket
    if not math.isclose(above - below, step, rel_tol=1e-6):
        raise ValueError(f"bracket {below} to {above} V is not one step of {step} V")
    return (below + above) / 2


# ---------------- runs ----------------

def simulate(folder, name, levels):
    steps = schedule(levels)
    deck_path, log, data = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.dat"
    deck_path.write_text(deck(steps, data))
    spice.run(deck_path, log, [data])
    return brackets(steps, decisions(data, steps))


def estimates(folder):
    """Differential input thresholds (high_v, low_v) of the two comparators, in volts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    coarse = simulate(folder, "thresholds_coarse", coarse_levels())
    fine = simulate(folder, "thresholds_fine", fine_levels(coarse))
    return threshold(fine["high"]), threshold(fine["low"])


def main():
    high, low = estimates(spice.run_folder())
    print(f"threshold_high_mv = {high * 1e3:.3f}")
    print(f"threshold_low_mv = {low * 1e3:.3f}")
    spice.print_cpu("thresholds")


if __name__ == "__main__":
    spice.main(main, "thresholds")
