# ----------------------------------------------------------------
# phases.py : bench phase schedule of one conversion
# ----------------------------------------------------------------
from fractions import Fraction

PERIOD_NS = Fraction(2500, 3)
HALF_NS = PERIOD_NS / 2
EDGE_NS = 1
GAP_NS = 5
EARLY_NS = 5
CLOCKS = 12

# last amplify cycle of each sub-capacitor (8, 4, 2, 1, 1 units)
LAST_AMPLIFY = (1, 2, 3, 4, 10)
PIECES = len(LAST_AMPLIFY)

# bench-only preset: P1 and P2 together at the start put VCM - VBP on the CMFB capacitors
PRESET_NS = 30

# strobe ends after the CLK fall that registers the decision
STROBE_END_NS = 100
STROBE_RANGE_NS = (150, 355)

CONTROLS = ["SIN", "ORST", "MUXS", "BS1", "BS0", "P1", "P1B", "P2", "P2B", "STROBE"] + [
    f"{name}{j}" for j in range(PIECES)
    for name in ("ACMI", "ASUM", "AOUT", "ADAC", "AHLD", "BCMI", "BSUM", "BOUT", "BHLD")]


class Schedule:
    """Phase windows of a run: reset clocks first, then one conversion (clocks 1 to 12)."""

    def __init__(self, reset_clocks=2, strobe_ns=355, conversions=1, period_ns=PERIOD_NS, preset=False):
        if not STROBE_RANGE_NS[0] <= strobe_ns <= STROBE_RANGE_NS[1]:
            raise ValueError(f"strobe at {strobe_ns} ns lies outside {STROBE_RANGE_NS}")
        if reset_clocks < 1 or conversions < 1:
            raise ValueError("a run needs a reset clock and a conversion")
        if period_ns < PERIOD_NS:
            raise ValueError(f"a clock period of {period_ns} ns is shorter than the converter's")
        self.reset_clocks = reset_clocks
        self.strobe_ns = strobe_ns
        self.conversions = conversions
        self.period_ns = Fraction(period_ns)
        self.half_ns = self.period_ns / 2
        self.preset = preset

    def start(self, clock, conversion=0):
        """Start of conversion clock 1..12 in ns from the run's start."""
        return (self.reset_clocks + CLOCKS * conversion + clock - 1) * self.period_ns

    @property
    def stop_ns(self):
        return self.start(CLOCKS + 1, self.conversions - 1)

    def phase(self, clock, name, conversion=0):
        """(start, end) of P1, P1E, P2 or P2E in a conversion clock."""
        t0 = self.start(clock, conversion)
        late = t0 + self.half_ns if name.startswith("P2") else t0
        end = late + self.half_ns - GAP_NS - (EARLY_NS if name.endswith("E") else 0)
        return (late + GAP_NS, end)

    def sample_ns(self, clock, conversion=0):
        """When the registered decision of a clock is read, in its phase 2."""
        return self.start(clock, conversion) + self.half_ns + 300

    def windows(self):
        """High windows of every control, in ns."""
        high = {name: [] for name in CONTROLS}
        for conversion in range(self.conversions):
            self._conversion(high, conversion)
        if self.preset:
            high["P1"].append((Fraction(0), Fraction(PRESET_NS)))
            high["P2"].append((Fraction(0), Fraction(PRESET_NS)))
        high["P1B"] = complement(high["P1"], self.stop_ns)
        high["P2B"] = complement(high["P2"], self.stop_ns)
        return {name: merge(spans) for name, spans in high.items()}

    def _conversion(self, high, conversion):
        def p(clock, name):
            return self.phase(clock, name, conversion)

        begin = Fraction(0) if conversion == 0 else self.start(0, conversion)
        last = conversion == self.conversions - 1
        stop = self.stop_ns if last else self.start(CLOCKS + 1, conversion)

        # reset before the conversion and sampling in clock 1
        for name in ("ORST", "MUXS", "SIN"):
            high[name].append((begin if name == "ORST" else p(1, "P1")[0], p(1, "P1")[1]))
        for j in range(PIECES):
            for name in ("ACMI", "ASUM", "BCMI", "BSUM"):
                high[f"{name}{j}"].append((begin, p(1, "P1E")[1]))
            if conversion == 0:
                for name in ("AHLD", "BHLD"):
                    high[f"{name}{j}"].append((begin, self.start(1) - GAP_NS))

        # the sets, each piece leaving after its last cycle
        for j, last in enumerate(LAST_AMPLIFY):
            for clock in range(1, last + 1):
                high[f"ASUM{j}"].append(p(clock, "P2E"))
                high[f"ADAC{j}"].append(p(clock, "P2"))
                if clock > 1:
                    high[f"ACMI{j}"].append(p(clock, "P1E"))
                    high[f"AOUT{j}"].append(p(clock, "P1"))
            leave = p(last + 1, "P1")[0]
            high[f"ACMI{j}"].append((leave, stop))
            high[f"AHLD{j}"].append((leave, stop - GAP_NS))

            # the last piece stays in feedback through H11
            if last < CLOCKS - 2:
                high[f"BSUM{j}"].append((p(1, "P2E")[0], p(last, "P2E")[1]))
                high[f"BOUT{j}"].append((p(1, "P2")[0], p(last, "P2")[1]))
            else:
                high[f"BSUM{j}"].append((p(1, "P2E")[0], p(CLOCKS - 1, "P1E")[1]))
                high[f"BOUT{j}"].append((p(1, "P2")[0], p(CLOCKS - 1, "P1")[1]))
                leave = p(CLOCKS - 1, "P2")[0]
            high[f"BCMI{j}"].append((leave, stop))
            high[f"BHLD{j}"].append((leave, stop - GAP_NS))

        # R: clock 11 phase 2 and clock 12
        reset = (p(CLOCKS - 1, "P2")[0], stop)
        high["ORST"].append(reset)
        for j in range(PIECES):
            for name in ("ASUM", "BSUM"):
                high[f"{name}{j}"].append(reset)

        # bias: full for cycles 1 and 2, half for 3 and 4, quarter after
        high["BS1"].append((self.start(1, conversion) + 2, self.start(3, conversion) + 2))
        high["BS0"].append((self.start(1, conversion) + 2, self.start(5, conversion) + 2))

        # phases run in every clock of the run
        first = 1 - self.reset_clocks if conversion == 0 else 1
        for clock in range(first, CLOCKS + 1):
            high["P1"].append(p(clock, "P1"))
            high["P2"].append(p(clock, "P2"))
            if 1 <= clock <= CLOCKS - 1:
                t0 = self.start(clock, conversion)
                high["STROBE"].append((t0 + self.strobe_ns, t0 + self.half_ns + STROBE_END_NS))

    def clock_windows(self):
        return [(self.start(clock), self.start(clock) + self.half_ns)
                for clock in range(1 - self.reset_clocks, CLOCKS * self.conversions + 1)]


def merge(spans):
    """Join overlapping or touching windows; an edge needs EDGE_NS of room."""
    joined = []
    for start, end in sorted(spans):
        if end <= start:
            raise ValueError(f"empty window {float(start)} to {float(end)} ns")
        if joined and start <= joined[-1][1] + EDGE_NS:
            joined[-1] = (joined[-1][0], max(joined[-1][1], end))
        else:
            joined.append((start, end))
    return joined


def complement(spans, stop):
    found, last = [], Fraction(0)
    for start, end in merge(spans):
        if start > last:
            found.append((last, start - EDGE_NS))
        last = end + EDGE_NS
    if last < stop:
        found.append((last, stop))
    return found


def pwl(spans, level="vdd", rise_points=0):
    """PWL points in ns: 1 ns edges, rising at each window's start.

    rise_points puts that many more points on each rising edge, on the same line, so
    that each is a breakpoint at which ngspice starts again from a short step.
    """
    points = []
    for start, end in spans:
        if start == 0:
            points += [(0, 1)]
        else:
            points += [(start, 0)]
            points += [(start + Fraction(EDGE_NS * k, rise_points + 1), Fraction(k, rise_points + 1))
                       for k in range(1, rise_points + 1)]
            points += [(start + EDGE_NS, 1)]
        points += [(end, 1), (end + EDGE_NS, 0)]
    if not points or points[0][0] != 0:
        points.insert(0, (0, 0))
    return " ".join(_point(t, share, level) for t, share in points)


def _point(time, share, level):
    if share == 0:
        return f"{float(time):.4f}n 0"
    if share == 1:
        return f"{float(time):.4f}n {{{level}}}"
    return f"{float(time):.4f}n {{{float(share):.4f}*{level}}}"
