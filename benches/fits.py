# ----------------------------------------------------------------
# fits.py : one deck for the model's stage fits
# ----------------------------------------------------------------
import math
from fractions import Fraction

from pincyc import model

from . import phases, rig, settle, spice, waves

REFERENCE_V = settle.REFERENCE_V
THRESHOLD_V = REFERENCE_V / 4
EARLY_NS, LATE_NS = phases.STROBE_RANGE_NS
SETTLED_SLOW = 2

# ---------------- stimulus ----------------
# Eight conversions at 1.2 MHz, the strobe at 355 ns and 150 ns in turn,
# then the settled reference: one more conversion at half the clock rate in
# the same deck. No input is the mirror of another, and the levels of cycles
# 1 to 4 keep 25 mV from the comparators' thresholds. In some cycles the
# driven decision is the redundant one rather than the comparators' own, in
# both strobe groups and for every set, so that the kickback, which follows
# the comparators' own decision, is told apart from the DAC step.
FAST = (
    (-0.42, (-1, -1, 0, -1, -1, 1, -1, -1, 0, 0)),
    (-0.17, (0, -1, 0, -1, -1, 0, 1, -1, 0, 0)),
    (0.10,  (0, 0, 1, 1, 1, -1, 0, -1, 0, 1)),
    (-0.28, (-1, -1, 1, 1, 0, 0, 1, -1, 0, -1)),
    (0.37,  (1, 1, 0, -1, 1, 1, 1, 0, -1, -1)),
    (-0.25, (-1, 0, 0, 0, 0, 0, 0, 0, 0, 0)),
    (-0.21, (0, -1, -1, -1, 1, -1, 1, -1, -1, 0)),
    (-0.43, (-1, -1, -1, 1, -1, -1, 0, 0, 0, 0)),
)
SETTLED_STIMULUS = (0.33, (1, 1, 0, -1, -1, 0))
STROBES_NS = tuple(LATE_NS if index % 2 == 0 else EARLY_NS for index in range(len(FAST))) + (LATE_NS,)

# Two conversions run all ten cycles for the unit set, one with each strobe;
# the others stop after cycle 4, the last where a piece leaves, and the
# settled one after the first unit-set cycle whose output is 0.1 V or more.
LAST_PIECE_CYCLE = max(phases.LAST_AMPLIFY[:-1])
WHOLE = (0, 1)
LENGTHS = tuple(model.AMPLIFY_CYCLES if index in WHOLE else LAST_PIECE_CYCLE
                for index in range(len(FAST))) + (len(SETTLED_STIMULUS[1]),)
STIMULI = tuple((vin, decisions[:length]) for (vin, decisions), length in zip(FAST + (SETTLED_STIMULUS,), LENGTHS))
SETTLED = len(STIMULI) - 1

# a residue this close to a threshold leaves the comparators' own decision in doubt
DOUBT_V = 0.005


def natural(held, high=THRESHOLD_V, low=-THRESHOLD_V):
    """The comparators' own decision on a residue."""
    return 1 if held > high else -1 if held < low else 0


# ---------------- schedule ----------------

class Schedule(phases.Schedule):
    """The bench schedule with its own strobe and length in each conversion and a slower last conversion.

    A conversion that ends after amplify cycle K runs as a whole one up to
    the end of H(K+1), A of the unit set sampling there as it would for
    cycle K+1, and then resets (R in the rest of that clock and the next).
    """

    def __init__(self, strobes=None, lengths=None, slow=SETTLED_SLOW):
        strobes = tuple(strobes or STROBES_NS)
        lengths = tuple(lengths or LENGTHS)
        super().__init__(conversions=len(strobes), preset=True)
        for strobe in strobes:
            if not EARLY_NS <= strobe <= LATE_NS:
                raise ValueError(f"strobe at {strobe} ns lies outside {phases.STROBE_RANGE_NS}")
        if len(lengths) != len(strobes) or not all(LAST_PIECE_CYCLE <= length <= model.AMPLIFY_CYCLES
                                                   for length in lengths):
            raise ValueError(f"conversion lengths {lengths} for {len(strobes)} conversions")
        self.strobes = strobes
        self.lengths = lengths
        self.slow = slow
        self.last = len(strobes) - 1

    def clocks(self, conversion):
        return self.lengths[conversion] + 2

    def period(self, clock, conversion):
        return self.period_ns * (self.slow if conversion == self.last and clock >= 1 else 1)

    def start(self, clock, conversion=0):
        first = (self.reset_clocks + sum(self.clocks(before) for before in range(conversion))) * self.period_ns
        if clock < 1:
            return first + (clock - 1) * self.period_ns
        return first + (clock - 1) * self.period(clock, conversion)

    @property
    def stop_ns(self):
        return self.start(self.clocks(self.last) + 1, self.last)

    def phase(self, clock, name, conversion=0):
        t0 = self.start(clock, conversion)
        half = self.period(clock, conversion) / 2
        late = t0 + half if name.startswith("P2") else t0
        end = late + half - phases.GAP_NS - (phases.EARLY_NS if name.endswith("E") else 0)
        return (late + phases.GAP_NS, end)

    def windows(self):
        high = {name: [] for name in phases.CONTROLS}
        for conversion in range(self.conversions):
            self._conversion(high, conversion)
        high["P1"].append((Fraction(0), Fraction(phases.PRESET_NS)))
        high["P2"].append((Fraction(0), Fraction(phases.PRESET_NS)))
        high["P1B"] = phases.complement(high["P1"], self.stop_ns)
        high["P2B"] = phases.complement(high["P2"], self.stop_ns)
        return {name: phases.merge(spans) for name, spans in high.items()}

    def _conversion(self, high, conversion):
        """The bench phases of one conversion, as phases.Schedule draws a whole one."""
        def p(clock, name):
            return self.phase(clock, name, conversion)

        length = self.lengths[conversion]
        clocks = self.clocks(conversion)
        begin = Fraction(0) if conversion == 0 else self.start(0, conversion)
        stop = self.stop_ns if conversion == self.last else self.start(clocks + 1, conversion)

        # reset before the conversion and sampling in clock 1
        for name in ("ORST", "MUXS", "SIN"):
            high[name].append((begin if name == "ORST" else p(1, "P1")[0], p(1, "P1")[1]))
        for j in range(phases.PIECES):
            for name in ("ACMI", "ASUM", "BCMI", "BSUM"):
                high[f"{name}{j}"].append((begin, p(1, "P1E")[1]))
            if conversion == 0:
                for name in ("AHLD", "BHLD"):
                    high[f"{name}{j}"].append((begin, self.start(1) - phases.GAP_NS))

        # the sets, each piece leaving after its last cycle; the unit piece
        # amplifies to the end and A samples once more in the last hold
        for j, last in enumerate(phases.LAST_AMPLIFY):
            final = j == phases.PIECES - 1
            last = length if final else last
            for clock in range(1, last + 1):
                high[f"ASUM{j}"].append(p(clock, "P2E"))
                high[f"ADAC{j}"].append(p(clock, "P2"))
            for clock in range(2, last + (2 if final and length < model.AMPLIFY_CYCLES else 1)):
                high[f"ACMI{j}"].append(p(clock, "P1E"))
                high[f"AOUT{j}"].append(p(clock, "P1"))
            leave = p(last + 1, "P2" if final and length < model.AMPLIFY_CYCLES else "P1")[0]
            high[f"ACMI{j}"].append((leave, stop))
            high[f"AHLD{j}"].append((leave, stop - phases.GAP_NS))

            # the last piece stays in feedback through the last hold
            if not final:
                high[f"BSUM{j}"].append((p(1, "P2E")[0], p(last, "P2E")[1]))
                high[f"BOUT{j}"].append((p(1, "P2")[0], p(last, "P2")[1]))
            else:
                # the early opening of a last hold's end stays with whole conversions
                early = "P1E" if length == model.AMPLIFY_CYCLES else "P1"
                high[f"BSUM{j}"].append((p(1, "P2E")[0], p(length + 1, early)[1]))
                high[f"BOUT{j}"].append((p(1, "P2")[0], p(length + 1, "P1")[1]))
                leave = p(length + 1, "P2")[0]
            high[f"BCMI{j}"].append((leave, stop))
            high[f"BHLD{j}"].append((leave, stop - phases.GAP_NS))

        # R: phase 2 of the last hold's clock and the clock after it
        reset = (p(length + 1, "P2")[0], stop)
        high["ORST"].append(reset)
        for j in range(phases.PIECES):
            for name in ("ASUM", "BSUM"):
                high[f"{name}{j}"].append(reset)

        # bias: full for cycles 1 and 2, half for 3 and 4, quarter after
        high["BS1"].append((self.start(1, conversion) + 2, self.start(3, conversion) + 2))
        high["BS0"].append((self.start(1, conversion) + 2, self.start(5, conversion) + 2))

        # phases in every clock of the run, the strobe in every hold
        first = 1 - self.reset_clocks if conversion == 0 else 1
        half = self.period(1, conversion) / 2
        for clock in range(first, clocks + 1):
            high["P1"].append(p(clock, "P1"))
            high["P2"].append(p(clock, "P2"))
            if 1 <= clock <= length + 1:
                t0 = self.start(clock, conversion)
                high["STROBE"].append((t0 + self.strobes[conversion], t0 + half + phases.STROBE_END_NS))

    def clock_windows(self):
        found = []
        for conversion in range(self.conversions):
            first = 1 - self.reset_clocks if conversion == 0 else 1
            for clock in range(first, self.clocks(conversion) + 1):
                start = self.start(clock, conversion)
                found.append((start, start + self.period(clock, conversion) / 2))
        return found


def input_sources(timing, stimulus):
    """Each conversion's input, changed at the start of the R clock before it."""
    sources = []
    for sign in (1, -1):
        levels = [rig.VCM_V + sign * vin / 2 for vin, decisions in stimulus]
        points = [f"0 {levels[0]:.9f}"]
        for conversion in range(1, len(stimulus)):
            change = float(timing.start(timing.clocks(conversion - 1), conversion - 1))
            points += [f"{change:.3f}n {levels[conversion - 1]:.9f}",
                       f"{change + phases.EDGE_NS:.3f}n {levels[conversion]:.9f}"]
        sources.append(f"pwl({' '.join(points)})")
    return rig.inputs(*sources)


def stop_ns(timing):
    """The CLK fall that ends the last hold of the settled conversion."""
    return float(timing.phase(timing.clocks(timing.last) - 1, "P1", timing.last)[1] + phases.GAP_NS)


# ---------------- deck ----------------

def deck(folder, step, header=None, timing=None, stimulus=STIMULI):
    timing = timing or Schedule()
    selects = settle.dac_selects(timing, stimulus)
    controls = " ".join(name.lower() for name in settle.CONTROLS[9:])
    return f"""pincyc model fits: every capacitor set with the comparators and their strobe
{rig.includes(folder, (), header)}{rig.supplies()}{input_sources(timing, stimulus)}
{rig.phase_sources(timing, phases.CONTROLS)}
* ---------------- DAC selects ----------------
{"".join(rig.driven(name, spans) for name, spans in selects.items())}
* ---------------- MDAC and its bias ----------------
xbias vdd 0 ibias vbp vbpc vbn vbnc vcmi bias
xmdac vdd vdda 0 vinp vinn outp outn vrefp vrefn vcm vcmi
+ vbp vbpc vbn vbnc cmpp cmpn sin orst muxs dacp dacn dacz bs1 bs0 p1 p1b p2 p2b
+ {controls}
+ mdac

* ---------------- comparators behind the multiplexer, strobed ----------------
xladder vrefp vrefn tapp tapn 0 ref_ladder
xhigh   vdd 0 cmpp cmpn tapp tapn strobe up  upb comparator
xlow    vdd 0 cmpp cmpn tapn tapp strobe dnb dn  comparator
cwup    up       0       3f
cwdn    dn       0       3f
cwupb   upb      0       3f
cwdnb   dnb      0       3f

{rig.transient(stop_ns(timing), step, folder / "fits.dat", settle.PROBES)}"""


# ---------------- measurement ----------------

def outputs(path, timing=None, stimulus=STIMULI):
    """Differential output at the end of every amplify and hold phase, keyed by (kind, conversion, cycle)."""
    timing = timing or Schedule()
    wave = waves.read_wrdata(path, settle.PROBES)
    difference = wave["v(outp)"] - wave["v(outn)"]
    found = {}
    for conversion, (vin, decisions) in enumerate(stimulus):
        for cycle in range(1, len(decisions) + 1):
            for kind in settle.KINDS:
                at = settle.instant_ns(timing, kind, conversion, cycle) * 1e-9
                found[kind, conversion, cycle] = waves.average(wave["time"], difference, at - 0.5e-9, at + 0.5e-9)
    return found


def cycles(values, thresholds, stimulus=STIMULI, strobes=STROBES_NS, limit=settle.MEASURED_LIMIT_V):
    """The fast and the settled cycles, each a model.Cycle.

    A conversion's cycles stop at its first output outside the range, and a
    cycle whose held residue or output lies within DOUBT_V of a threshold is
    left out, since the comparators' own decision on it is in doubt.
    """
    high, low = thresholds
    fast, settled = [], []
    for conversion, (vin, decisions) in enumerate(stimulus):
        held = vin
        target = settled if conversion == len(stimulus) - 1 else fast
        for cycle, decision in enumerate(decisions, 1):
            after = values[("hold", conversion, cycle)]
            if not math.isfinite(after):
                raise ValueError(f"output of conversion {conversion} cycle {cycle} is not a number")
            if abs(after) > limit:
                break
            if min(abs(level - threshold) for level in (held, after) for threshold in (high, low)) > DOUBT_V:
                target.append(model.Cycle(cycle, held, decision, natural(held, high, low), strobes[conversion] == EARLY_NS,
                                          after, natural(after, high, low)))
            held = after
    return fast, settled


def simulate(folder, header):
    folder.mkdir(parents=True, exist_ok=True)
    attempts = spice.run_steps(lambda step: deck(folder, step, header), folder / "fits.sp",
                               folder / "fits.log", [folder / "fits.dat"])
    return outputs(folder / "fits.dat"), attempts, spice.counts(folder / "fits.log")
