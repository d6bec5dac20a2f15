# ----------------------------------------------------------------
# model.py : behavioural model of the cyclic converter
# ----------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field, replace
from typing import NamedTuple

import numpy as np

from . import correction

REFERENCE_V = 0.5
FULL_SCALE_V = 1.0
AMPLIFY_CYCLES = correction.DECISIONS - 1

# sub-capacitors of each plate and the last amplify cycle that each one serves
PIECE_UNITS = (8, 4, 2, 1, 1)
LAST_AMPLIFY = (1, 2, 3, 4, 10)
PLATES = ("ap", "an", "bp", "bn")

# set of each amplify cycle, in units, and its pieces
SETS = (16, 8, 4, 2, 1)
SET_OF_CYCLE = (16, 8, 4, 2, 1, 1, 1, 1, 1, 1)

# cap_cmim: area and perimeter capacitance, and matching sigma(dC/C) = 1% / sqrt(area in um2)
AREA_F_UM2 = 1.5e-15
PERIMETER_F_UM = 40e-18
MISMATCH_PCT_UM = 1.0
BOLTZMANN = 1.380649e-23


def pieces_of(units):
    """Pieces in a set: the last ones whose units add up to it."""
    found, total = [], 0
    for piece in reversed(range(len(PIECE_UNITS))):
        if total == units:
            break
        found.append(piece)
        total += PIECE_UNITS[piece]
    if total != units:
        raise ValueError(f"no set of {units} units")
    return sorted(found)


# ---------------------------------------------------------------- capacitors

def capacitance(width_um, length_um):
    return AREA_F_UM2 * width_um * length_um + PERIMETER_F_UM * 2 * (width_um + length_um)


@dataclass
class Capacitors:
    """cap_cmim devices of every plate and piece, each as its (width, length) in um."""
    sizes: dict = field(default_factory=dict)

    def units(self, plate, piece):
        return len(self.sizes.get((plate, piece), ()))

    def nominal(self):
        """Capacitance of every device, in farads."""
        return {key: np.array([capacitance(w, l) for w, l in sizes]) for key, sizes in self.sizes.items()}

    def drawn(self, rng, pct_um=MISMATCH_PCT_UM):
        """Capacitance of every device in one mismatch draw."""
        found = {}
        for key, sizes in sorted(self.sizes.items()):
            areas = np.array([w * l for w, l in sizes], dtype=float)
            spread = rng.standard_normal(len(areas)) * pct_um / 100 / np.sqrt(areas)
            found[key] = np.array([capacitance(w, l) for w, l in sizes]) * (1 + spread)
        return found

    def total(self, capacitor, units):
        """Nominal capacitance of one side's A or B (capacitor "a" or "b") in a set, mean of both sides."""
        values = self.nominal()
        return sum(float(np.sum(values.get((f"{capacitor}{side}", piece), ())))
                   for side in "pn" for piece in pieces_of(units)) / 2


SCALES_UM = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def size_um(text):
    """A SPICE length in um: 7u, 7.07 (already in um, as extraction writes it) or 7e-6 (metres)."""
    found = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([unm]?)", text.strip().lower())
    if not found:
        raise ValueError(f"no length in {text!r}")
    value = float(found.group(1))
    if found.group(2) == "" and value < 1e-3:
        return value * 1e6
    return value * SCALES_UM[found.group(2)]


def read_capacitors(text):
    """cap_cmim devices between the plates of each piece, from a netlist.

    A plate pair is a top net t<plate><piece> and a bottom net b<plate><piece>,
    as in the MDAC (tap0 and bap0 are A+ of piece 0). Devices on other nets,
    dummies and the CMFB capacitors among them, are left out.
    """
    pattern = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.I)
    sizes = {}
    for line in text.splitlines():
        found = pattern.match(line.strip())
        if not found:
            continue
        nets = {found.group(1).lower().split(".")[-1], found.group(2).lower().split(".")[-1]}
        given = {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", found.group(3))}
        for plate in PLATES:
            for piece in range(len(PIECE_UNITS)):
                if nets == {f"t{plate}{piece}", f"b{plate}{piece}"}:
                    if "w" not in given or "l" not in given:
                        raise ValueError(f"cap_cmim without w and l: {line.strip()}")
                    sizes.setdefault((plate, piece), []).append((size_um(given["w"]), size_um(given["l"])))
    if not sizes:
        raise ValueError("the netlist holds no capacitor of the MDAC's plates")
    return Capacitors(sizes)


def set_ratio(values, units):
    """A over B of a set, both sides together: the amplify gain is 1 + A/B."""
    pieces = pieces_of(units)
    total_a = sum(float(np.sum(values.get((plate, piece), ()))) for plate in ("ap", "an") for piece in pieces)
    total_b = sum(float(np.sum(values.get((plate, piece), ()))) for plate in ("bp", "bn") for piece in pieces)
    if total_b <= 0:
        raise ValueError(f"the {units}-unit set has no B capacitor")
    return total_a / total_b


# ---------------------------------------------------------------- stages

@dataclass(frozen=True)
class Stage:
    """One capacitor set in its own bias state.

    The residue of a cycle, from the held residue h, the decision d and the
    comparators' own decision c on h, is

        y = (1 + r) h - r d Vref
        h' = (1 - settling) * gain * y + memory * h + offset + cubic * y^3 + kick * c

    with r = A/B from the capacitors, gain the closed-loop loss of finite OTA
    gain and parasitic capacitance, settling the share of the step left at
    the end of the phase, memory the part of the previous output that this
    leaves, offset the OTA offset and charge injection together, cubic the
    OTA's odd nonlinearity, and kick what the comparators' kickback leaves on
    A's sample (on A's and B's in cycle 1) as it reaches the next residue,
    with the strobe at the late end of its window. c equals d except where
    the decision is forced, as in the trim procedure.
    """
    units: int
    ratio: float
    gain: float
    settling: float
    memory: float
    offset_v: float
    cubic: float = 0.0
    kick_v: float = 0.0
    kick_early_v: float = 0.0
    fit_rms_v: float = 0.0
    kept_noise_v: float = 0.0
    hold_noise_v: float = 0.0

    # Noise, differential volts rms, each counted once: the charge frozen on
    # the summing node when A and the leaving pieces of B open at the end of
    # amplify, over the B that stays, and A's sample of the output at the end
    # of the hold before it.

    def residue(self, held, decision, ratio=None, own=None, reference=REFERENCE_V):
        r = self.ratio if ratio is None else ratio
        ideal = (1 + r) * held - r * decision * reference
        own = decision if own is None else own
        return ((1 - self.settling) * self.gain * ideal + self.memory * held + self.offset_v
                + self.cubic * ideal ** 3 + self.kick_v * own)


class Cycle(NamedTuple):
    """One simulated amplify cycle.

    held is the output that A sampled (VIN in cycle 1), after the output at
    the end of the next hold, own and after_own the comparators' own
    decisions on the two, early whether the strobe came at the early end of
    its window.
    """
    cycle: int
    held: float
    decision: int
    own: int
    early: bool
    after: float
    after_own: int


GAIN_LEVEL_V = 0.1

# Kickback that the end of a hold phase still shows, by the set that samples
# in it: S for the input phase, the sets for H2 to H10 and end for H11.
HOLDS = ("S",) + SETS[1:] + ("end",)


def hold_of(cycle):
    """The hold phase that A of an amplify cycle sampled in."""
    return "S" if cycle == 1 else SET_OF_CYCLE[cycle - 1]


def hold_after(cycle):
    return "end" if cycle == AMPLIFY_CYCLES else SET_OF_CYCLE[cycle]


def ideal_output(held, decision, ratio):
    return (1 + ratio) * held - ratio * decision * REFERENCE_V


def fit_stages(ratios, fast, settled):
    """Stages of every set from the 1.2 MHz cycles of all sets together and the settled ones.

    The output a cycle measures is the charge that B holds plus what the
    comparators' kickback in that hold phase leaves on the output, e times
    their own decision. A samples it, B does not, so a cycle's output is

        slope h - dac d + offset + cubic y^3 - e(hold) c + e(next hold) c'

    with y the ideal output and c, c' the comparators' own decisions on h
    and on the output. In cycle 1 A and B both sample the kicked input, so
    its term is +k(S) c. The kicks couple neighbouring sets, so every set
    is fitted at once, each kick at both ends of the strobe window. The
    settled cycles then give each set's gain, taking offset and cubic term
    as fitted; their kick has died out by the end of the longer hold.
    """
    columns = [(units, term) for units in SETS for term in ("slope", "dac", "offset", "cubic")]
    columns += [("kick", hold, early) for hold in HOLDS for early in (True, False)]
    index = {column: number for number, column in enumerate(columns)}
    rows, values, owners = [], [], []
    for cycle in fast:
        units = SET_OF_CYCLE[cycle.cycle - 1]
        y = ideal_output(cycle.held, cycle.decision, ratios[units])
        row = np.zeros(len(columns))
        row[index[units, "slope"]] = cycle.held
        row[index[units, "dac"]] = -cycle.decision
        row[index[units, "offset"]] = 1.0
        row[index[units, "cubic"]] = y ** 3
        row[index["kick", hold_of(cycle.cycle), cycle.early]] += cycle.own if cycle.cycle == 1 else -cycle.own
        row[index["kick", hold_after(cycle.cycle), cycle.early]] += cycle.after_own
        rows.append(row)
        values.append(cycle.after)
        owners.append(units)
    if not rows:
        raise ValueError("no cycles to fit")
    rows, values = np.array(rows), np.array(values)

    # a kick no cycle of this stimulus sees stays at zero, unless the model needs it
    seen = np.any(rows != 0, axis=0)
    for column in columns:
        if not seen[index[column]] and not (column[0] == "kick" and column[1] == "end"):
            raise ValueError(f"no cycle fixes {column}")
    used = np.flatnonzero(seen)
    if np.linalg.matrix_rank(rows[:, used]) < len(used):
        raise ValueError(f"{len(rows)} cycles do not fix the {len(used)} terms of the stages")
    terms = np.zeros(len(columns))
    terms[used] = np.linalg.lstsq(rows[:, used], values, rcond=None)[0]
    if not np.all(np.isfinite(terms)):
        raise ValueError("no usable fit of the cycles")
    misses = rows @ terms - values

    found = {}
    for units in SETS:
        slope, dac, offset, cubic = (float(terms[index[units, term]]) for term in ("slope", "dac", "offset", "cubic"))
        if dac <= 0:
            raise ValueError(f"the {units}-unit set's DAC step {dac} is not positive")
        ratio = ratios[units]
        gains = []
        for cycle in settled:
            if SET_OF_CYCLE[cycle.cycle - 1] != units:
                continue
            y = ideal_output(cycle.held, cycle.decision, ratio)
            if abs(y) >= GAIN_LEVEL_V:
                gains.append((cycle.after - offset - cubic * y ** 3) / y)
        if not gains:
            raise ValueError(f"no settled cycle of the {units}-unit set reaches {GAIN_LEVEL_V} V")
        gain = float(np.mean(gains))
        settling = 1 - dac / (gain * ratio * REFERENCE_V)
        memory = slope - (1 - settling) * gain * (1 + ratio)

        # the kick as it reaches the next residue: A's sample error times A/B, as slope - 1
        hold = hold_of(SET_OF_CYCLE.index(units) + 1)
        scale = 1.0 if hold == "S" else slope - 1
        kicks = {early: scale * float(terms[index["kick", hold, early]]) for early in (True, False)}
        mine = np.array(owners) == units
        found[units] = Stage(units=units, ratio=ratio, gain=gain, settling=settling, memory=memory, offset_v=offset,
                             cubic=cubic, kick_v=kicks[False], kick_early_v=kicks[True],
                             fit_rms_v=float(np.sqrt(np.mean(misses[mine] ** 2))))
    return found


# ---------------------------------------------------------------- converter

@dataclass(frozen=True)
class Converter:
    """Stages of every set, comparator thresholds and the input sampling noise."""
    stages: dict
    capacitors: Capacitors
    threshold_high_v: float = REFERENCE_V / 4
    threshold_low_v: float = -REFERENCE_V / 4
    sampling_noise_v: float = 0.0

    def noiseless(self):
        quiet = {units: replace(stage, kept_noise_v=0.0, hold_noise_v=0.0)
                 for units, stage in self.stages.items()}
        return replace(self, stages=quiet, sampling_noise_v=0.0)

    def ratios(self, values):
        """Stage ratios of a set of capacitor values, scaled as the nominal ones."""
        nominal = self.capacitors.nominal()
        return {units: stage.ratio * set_ratio(values, units) / set_ratio(nominal, units)
                for units, stage in self.stages.items()}

    def decide(self, held):
        return np.where(held > self.threshold_high_v, 1, np.where(held < self.threshold_low_v, -1, 0))

    def decisions(self, vin, ratios=None, rng=None, force=None):
        """Eleven decisions for each input; force = (cycle, decision) overrides one cycle."""
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        ratios = ratios or {units: stage.ratio for units, stage in self.stages.items()}

        def gaussian(sigma):
            if rng is None or sigma == 0:
                return 0.0
            return rng.standard_normal(vin.shape) * sigma

        found = np.zeros((correction.DECISIONS, vin.size), dtype=int)
        held = vin + gaussian(self.sampling_noise_v)

        # the comparators see VIN itself in S
        seen = vin
        for cycle in range(1, correction.DECISIONS + 1):
            own = self.decide(seen)
            decision = own
            if force is not None and force[0] == cycle:
                decision = np.full(vin.shape, force[1])
            found[cycle - 1] = decision
            if cycle == correction.DECISIONS:
                break
            stage = self.stages[SET_OF_CYCLE[cycle - 1]]
            ratio = ratios[stage.units]

            # From cycle 2 on, A holds its own sample of the output, with the
            # noise of the hold phase, which reaches the residue through A alone.
            sampled = gaussian(stage.hold_noise_v) if cycle > 1 else 0.0
            held = stage.residue(held, decision, ratio, own) + ratio * sampled
            held = held + gaussian(stage.kept_noise_v)
            seen = held
        return found

    def codes(self, vin, trim1=0, trim2=0, ratios=None, rng=None, force=None):
        return adder(self.decisions(vin, ratios, rng, force), trim1, trim2)

    def input_noise_v(self):
        """Thermal noise referred to the input, differential volts rms.

        Each term is divided by the slope of the stages before it: the kept
        charge of cycle k and A's hold sample in cycle k both reach the
        residue of cycle k + 1.
        """
        power = self.sampling_noise_v ** 2
        gain = 1.0
        for cycle in range(1, AMPLIFY_CYCLES + 1):
            stage = self.stages[SET_OF_CYCLE[cycle - 1]]
            gain *= (1 - stage.settling) * stage.gain * (1 + stage.ratio) + stage.memory
            sampled = stage.ratio * stage.hold_noise_v if cycle > 1 else 0.0
            power += (stage.kept_noise_v ** 2 + sampled ** 2) / gain ** 2
        return math.sqrt(power)


def thermal_noise(capacitors, temp_c):
    """kT/C of every noise term, differential volts rms, as in the .noise cases.

    Sampling sees A and B of every piece, the kept charge the B of the next
    set, and A's hold sample the A of its own set; each term has two sides.
    """
    def ktc(farads):
        return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / farads)

    kept = {units: ktc(capacitors.total("b", SETS[min(SETS.index(units) + 1, len(SETS) - 1)])) for units in SETS}
    hold = {units: ktc(capacitors.total("a", units)) for units in SETS}
    return ktc(capacitors.total("a", SETS[0]) + capacitors.total("b", SETS[0])), kept, hold


def adder(decisions, trim1=0, trim2=0):
    """Codes of decision columns, in sixteenths of an LSB so that every sum is exact."""
    weights = np.array([16 * 2 ** (9 - k) for k in range(1, correction.DECISIONS + 1)], dtype=np.int64)
    for word in (trim1, trim2):
        if not (isinstance(word, (int, np.integer)) and correction.TRIM_RANGE[0] <= word <= correction.TRIM_RANGE[1]):
            raise ValueError(f"trim word {word!r} is not a signed 8-bit integer")
    weights[0] += trim1
    weights[1] += trim2
    total = 16 * correction.MID_CODE + weights @ np.asarray(decisions, dtype=np.int64)
    return np.clip((total + 8) // 16, 0, correction.TOP_CODE)


# ---------------------------------------------------------------- linearity

# A tester's histogram ramp runs past full scale on both sides, so that the
# end codes take the overrange and codes 1 and 1022 get their whole width.
OVERRANGE_LSB = 8


def transfer(converter, trim1, trim2, ratios, points_per_lsb=16, overrange_lsb=OVERRANGE_LSB):
    """Codes of a fine, noiseless ramp from overrange_lsb below to overrange_lsb above full scale."""
    lsb = FULL_SCALE_V / 1024
    half = (512 + overrange_lsb) * points_per_lsb
    vin = (np.arange(-half, half) + 0.5) / points_per_lsb * lsb
    return vin, converter.noiseless().codes(vin, trim1, trim2, ratios)


@dataclass(frozen=True)
class Linearity:
    """Worst |DNL| and |INL| in LSB, codes never hit, and the DNL of codes 1 and 1022."""
    dnl: float
    inl: float
    missing: tuple
    dnl_first: float
    dnl_last: float


def linearity(codes):
    """Linearity from the code histogram of a uniform ramp that runs past both ends.

    The end codes take the overrange and are left out of DNL and INL; INL is
    taken against the line through the first and last transitions. A code
    never hit is missing, an end code too, and a missing code counts as a
    DNL of -1 LSB.
    """
    counts = np.bincount(np.asarray(codes), minlength=1024)[:1024].astype(float)
    inner = counts[1:-1]
    if inner.sum() == 0:
        raise ValueError("the ramp reached no inner code")
    width = inner.sum() / len(inner)
    dnl = inner / width - 1
    edges = np.concatenate(([0.0], np.cumsum(inner)))
    line = np.linspace(edges[0], edges[-1], len(edges))
    inl = (edges - line) / width
    missing = tuple(int(code) for code in np.flatnonzero(counts == 0))
    worst = float(np.max(np.abs(dnl)))
    if missing:
        worst = max(worst, 1.0)
    return Linearity(dnl=worst, inl=float(np.max(np.abs(inl))), missing=missing,
                     dnl_first=float(dnl[0]), dnl_last=float(dnl[-1]))


# ---------------------------------------------------------------- spectrum

TONE_POINTS = 4096
TONE_CYCLES = 409
SAMPLE_RATE_HZ = 100e3
TONE_DBFS = -1.0


def tone(points=TONE_POINTS, cycles=TONE_CYCLES, dbfs=TONE_DBFS):
    """A coherent sine at dbfs of the full scale, as differential input volts."""
    if math.gcd(points, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {points} points is not coherent")
    amplitude = FULL_SCALE_V / 2 * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def sndr_db(codes, cycles=TONE_CYCLES):
    """SNDR of a coherent record: the tone's bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("no tone or no error in the record")
    return 10 * math.log10(signal / rest)


# ---------------------------------------------------------------- storage

def to_dict(converter):
    return {"stages": {str(units): vars(stage).copy() for units, stage in converter.stages.items()},
            "capacitors": [[plate, piece, [list(size) for size in sizes]]
                           for (plate, piece), sizes in sorted(converter.capacitors.sizes.items())],
            "threshold_high_v": converter.threshold_high_v, "threshold_low_v": converter.threshold_low_v,
            "sampling_noise_v": converter.sampling_noise_v}


def from_dict(data):
    try:
        stages = {int(units): Stage(**terms) for units, terms in data["stages"].items()}
        capacitors = Capacitors({(plate, int(piece)): [(float(w), float(l)) for w, l in sizes]
                                 for plate, piece, sizes in data["capacitors"]})
        found = Converter(stages=stages, capacitors=capacitors, threshold_high_v=float(data["threshold_high_v"]),
                          threshold_low_v=float(data["threshold_low_v"]),
                          sampling_noise_v=float(data["sampling_noise_v"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"no converter in the stored parameters ({error!r})") from None
    if sorted(stages) != sorted(SETS):
        raise ValueError(f"stored stages {sorted(stages)} are not the sets {SETS}")
    return found
