# ----------------------------------------------------------------
# noise.py : sampled noise of the MDAC from .noise runs
# ----------------------------------------------------------------
import math
from pathlib import Path

from . import rig, spice

SETS = (16, 8, 4, 2, 1)
PIECE_UNITS = (8, 4, 2, 1, 1)
BIAS_STATES = {16: "full", 8: "full", 4: "half", 2: "half", 1: "quarter"}
BIAS_SELECTS = {"full": (1, 1), "half": (0, 1), "quarter": (0, 0)}
UNIT_F = 75e-15
BOLTZMANN = 1.380649e-23

BAND_HZ = (1e3, 10e9)
POINTS_PER_DECADE = 10

# ---------------- cases ----------------
# (case, kind, units, probes); every probe is one .noise run at the case's operating point.
# A cycle keeps two noise charges: the one frozen on the summing node when A
# and the leaving pieces of B open at the end of amplify, and A's own sample of
# the output in the hold before it. The output of an amplify phase is never
# sampled by a capacitor that leaves, so it is not a probe.
CASES = ([("sample", "sample", 16, ("sampling",))]
         + [(f"amplify{units}", "amplify", units, ("kept",)) for units in SETS]
         + [(f"hold{units}", "hold", units, ("hold_a",)) for units in SETS])
PROBES = ("kept", "hold_a")

# the case whose point, followed down from 130 C, gives the guesses of every case
GUESS_CASE = ("amplify", 16)

PIECE_CONTROLS = ("ACMI", "ASUM", "AOUT", "ADAC", "AHLD", "BCMI", "BSUM", "BOUT", "BHLD")
CONTROLS = (("SIN", "ORST", "MUXS", "DACP", "DACN", "DACZ", "BS1", "BS0", "P1", "P1B", "P2", "P2B")
            + tuple(f"{name}{j}" for j in range(len(PIECE_UNITS)) for name in PIECE_CONTROLS))

# operating point limits of every case
CM_LIMIT_V = 0.03
SERVO_LIMIT_V = 1e-3
DIFFERENTIAL_LIMIT_V = 0.01
BIAS_LIMIT_V = 0.02
POINT_NODES = ("outp", "outn", "vcm", "xmdac.cmfb", "srv", "xmdac.sump", "sdp", "xmdac.sumn", "sdn",
               "vcmi", "vbn", "vbp")
POINT_KEYS = POINT_NODES + ("ota_a",)
BIAS_NODES = ("vcmi", "vbn", "vbp")

# nodes that take no guess: sources, servo outputs and probes
DRIVEN = {"vdd", "vdda", "vrefp_s", "vrefn_s", "vcm_s", "vinp_s", "vinn_s", "strobe", "srv", "sdp", "sdn"}
CONTROL_NODES = {name.lower() for name in CONTROLS}


# ---------------- static controls ----------------

def in_set(piece, units):
    """Whether a piece belongs to a set: a set holds the last pieces that add up to its units."""
    return sum(PIECE_UNITS[piece:]) <= units


def levels(kind, units):
    """Logic level (0 or 1) of every control, held for the whole run.

    A piece of the set samples VIN (sample), amplifies with A to the summing
    node and the DAC at VCM (amplify) or holds with A sampling the output
    (hold); B is in feedback in the last two. A piece outside the set has
    both plates held.
    """
    if kind not in ("sample", "amplify", "hold"):
        raise ValueError(f"no case kind {kind!r}")
    if units not in SETS:
        raise ValueError(f"no set of {units} units")
    bs1, bs0 = BIAS_SELECTS[BIAS_STATES[units]]
    phase2 = kind == "amplify"
    found = {"SIN": 0, "ORST": 0, "MUXS": 0, "DACP": 0, "DACN": 0, "DACZ": 1, "BS1": bs1, "BS0": bs0,
             "P1": int(not phase2), "P1B": int(phase2), "P2": int(phase2), "P2B": int(not phase2)}
    if kind == "sample":
        found.update(SIN=1, ORST=1, MUXS=1)
    for j in range(len(PIECE_UNITS)):
        piece = dict.fromkeys(PIECE_CONTROLS, 0)
        if kind == "sample":
            piece.update(ACMI=1, ASUM=1, BCMI=1, BSUM=1)
        elif not in_set(j, units):
            piece.update(ACMI=1, AHLD=1, BCMI=1, BHLD=1)
        elif kind == "amplify":
            piece.update(ASUM=1, ADAC=1, BSUM=1, BOUT=1)
        else:
            piece.update(ACMI=1, AOUT=1, BSUM=1, BOUT=1)
        found.update({f"{name}{j}": level for name, level in piece.items()})
    return found


# ---------------- probes ----------------

def plates(side, capacitor, pieces):
    """Voltage across a capacitor of one side, weighted by units over the pieces given."""
    weights = [PIECE_UNITS[j] for j in pieces]
    terms = [f"{PIECE_UNITS[j]}*(v(xmdac.t{capacitor}{side}{j}) - v(xmdac.b{capacitor}{side}{j}))"
             for j in pieces]
    return f"({' + '.join(terms)})/{sum(weights)}"


def probe_expressions():
    """Differential voltages whose noise is read, side p less side n, keyed by the probe's node."""
    every = range(len(PIECE_UNITS))
    found = {"n_sampling": " - ".join(
        f"({plates(side, 'a', every)} + {plates(side, 'b', every)})/2" for side in "pn")}
    for units in SETS:
        pieces = [j for j in every if in_set(j, units)]
        for capacitor in "ab":
            found[f"n_{capacitor}{units}"] = " - ".join(plates(side, capacitor, pieces) for side in "pn")
        found[f"n_k{units}"] = " - ".join(kept_charge(side, units) for side in "pn")
    return found


def kept_charge(side, units):
    """Charge that stays on one side's summing node after the set's amplify phase, over the B that stays.

    The summing node's whole charge is fixed from S on, so what stays is the
    negative of what A and the leaving pieces of B take with them. Their
    plate voltages are probed, which leaves the node's own parasitic
    capacitance out of the sum and in the figure.
    """
    staying = [j for j in range(len(PIECE_UNITS)) if in_set(j, kept_units(units))]
    leaving = [j for j in range(len(PIECE_UNITS)) if in_set(j, units) and j not in staying]
    terms = [f"{PIECE_UNITS[j]}*(v(xmdac.t{capacitor}{side}{j}) - v(xmdac.b{capacitor}{side}{j}))"
             for capacitor, pieces in (("a", [j for j in range(len(PIECE_UNITS)) if in_set(j, units)]),
                                       ("b", leaving)) for j in pieces]
    return f"({' + '.join(terms)})/{sum(PIECE_UNITS[j] for j in staying)}"


def kept_units(units):
    """Units of B left in feedback once the set's amplify phase ends: the next set, or the unit set itself."""
    if units not in SETS:
        raise ValueError(f"no set of {units} units")
    return SETS[min(SETS.index(units) + 1, len(SETS) - 1)]


PROBE_NODES = {"sampling": "n_sampling", "kept": "n_k{units}", "hold_a": "n_a{units}"}


def probe_node(probe, units):
    return PROBE_NODES[probe].format(units=units)


# ---------------- deck ----------------

def circuit(case=GUESS_CASE):
    """Bias cell, flat MDAC, comparator load, servos and probes, with the controls of one case."""
    controls = " ".join(name.lower() for name in CONTROLS[12:])
    sources = "\n".join(f"v{name.lower():7s} {name.lower():7s} 0 {{vdd*{level}}}"
                        for name, level in levels(*case).items())
    probes = "\n".join(f"b{node} {node} 0 v = {expression}" for node, expression in probe_expressions().items())
    return f"""{rig.supplies()}
* ---------------- input at VCM through the source resistance ----------------
vinp_s  vinp_s    0 dc {rig.VCM_V} ac 1
vinn_s  vinn_s    0 dc {rig.VCM_V}
rinp    vinp_s    vinp 1k
rinn    vinn_s    vinn 1k

* ---------------- static controls ----------------
{sources}
vstrobe strobe 0 0

* ---------------- MDAC and its bias ----------------
xbias vdd 0 ibias vbp vbpc vbn vbnc vcmi bias
xmdac vdd vdda 0 vinp vinn outp outn vrefp vrefn vcm vcmi
+ vbp vbpc vbn vbnc cmpp cmpn sin orst muxs dacp dacn dacz bs1 bs0 p1 p1b p2 p2b
+ {controls}
+ mdac

* ---------------- comparator load, strobe low ----------------
xladder vrefp vrefn tapp tapn 0 ref_ladder
xhigh   vdd 0 cmpp cmpn tapp tapn strobe up  upb comparator
xlow    vdd 0 cmpp cmpn tapn tapp strobe dnb dn  comparator

* ---------------- DC servos ----------------
* The summing nodes and the CMFB node have only capacitors in amplify
* and hold, so each gets its DC level through 1 TH, open above 1 Hz.
* In sample the summing nodes sit at VCMI through the switches and the
* servo agrees with them.
ldp     xmdac.sump  sdp  1e12
ldn     xmdac.sumn  sdn  1e12
bdp     sdp   0     v = v(vcmi) + 0.5*(v(outp) - v(outn))
bdn     sdn   0     v = v(vcmi) - 0.5*(v(outp) - v(outn))
lsrv    xmdac.cmfb  srv  1e12
bsrv    srv   0     v = v(vbn) + 3*((v(outp) + v(outn))/2 - v(vcm))

* ---------------- probes ----------------
{probes}
"""


def guess_deck(folder):
    """First reading: the guess case followed from 130 C down to the corner's temperature."""
    return f"""pincyc noise: operating point guesses from 130 C
.include {spice.header()}
* Sparse 1.3 as in the noise runs, since their guesses come from here
.option sparse
.include {spice.netlist()}
{circuit()}
.nodeset v(outp)=0.55 v(outn)=0.55 v(xmdac.cmfb)=0.3 v(xmdac.sump)={{vdd-0.85}} v(xmdac.sumn)={{vdd-0.85}}
.nodeset v(xmdac.xota_xp)={{vdd-0.5}} v(xmdac.xota_xn)={{vdd-0.5}} v(xmdac.xota_vtop)={{vdd-0.4}}
.nodeset v(vbn)=0.3 v(vbp)={{vdd-0.45}} v(vbnc)=0.55 v(vbpc)={{vdd-0.7}} v(vcmi)={{vdd-0.85}}

.control
set num_threads=1
{rig.TEMPERATURE_WALK}
set filetype=ascii
write {Path(folder) / 'guess.raw'}
.endc
.end
"""


def case_lines(case, kind, units, probes):
    lines = [f"* ---------------- {case} ----------------", "destroy all"]
    for name, level in levels(kind, units).items():
        lines.append(f"alter @v{name.lower()}[dc] = {'vdd_v' if level else 0}")
    lines.append("op")
    values = [f"v({node})" for node in POINT_NODES] + ["-i(vvdda)"]
    lines += [f"let point{index} = {value}" for index, value in enumerate(values)]
    lines.append(f"echo point {case} " + " ".join(f"$&point{index}" for index in range(len(values))))
    start, stop = BAND_HZ
    for probe in probes:
        lines += ["destroy all",
                  f"noise v({probe_node(probe, units)}) vinp_s dec {POINTS_PER_DECADE} {start:g} {stop:g}",
                  "let total = onoise_total",
                  f"echo noise {case} {probe} $&total"]
    return "\n".join(lines) + "\n"


def noise_deck(guesses, cases=CASES):
    """Second reading: every case from the guesses, each point checked, then its .noise runs."""
    nodesets = [f".nodeset v({node})={value:.6f}" for node, value in sorted(guesses.items())]
    return f"""pincyc noise: sampled noise terms of the MDAC
.include {spice.header()}
* KLU breaks .noise, so this deck takes Sparse 1.3 over the configuration's solver
.option sparse
.include {spice.netlist()}
{circuit()}
* ---------------- guesses from the first reading ----------------
{chr(10).join(nodesets)}

.control
set num_threads=1
let vdd_v = @vvdd[dc]
{"".join(case_lines(*case) for case in cases)}.endc
.end
"""


# ---------------- readings ----------------

def read_raw_last(path):
    """Every vector's last value in an ASCII raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no raw file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise spice.SpiceError(f"{path}: not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = " ".join(lines[values:]).split()
    if points < 1 or len(names) != count or len(numbers) != points * (count + 1):
        raise spice.SpiceError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        last = [float(number) for number in numbers[-count:]]
    except ValueError:
        raise spice.SpiceError(f"{path}: garbled value in the last point") from None
    if int(numbers[-count - 1]) != points - 1:
        raise spice.SpiceError(f"{path}: the last point is not number {points - 1}")
    return dict(zip(names, last)), points


def guesses(path, temp, vdd):
    """Node voltages of the first reading's last point that become .nodeset values.

    Nodes within 50 mV of a rail, source and servo nodes and the devices'
    inner nodes take no guess, since their levels change from case to case
    or are fixed anyway.
    """
    last, points = read_raw_last(path)
    scale = next(iter(last))
    if points < 2 or abs(last[scale] - temp) > 0.01:
        raise spice.SpiceError(f"{path}: the temperature sweep stopped at {last[scale]:g} C, not {temp:g} C")
    found = {}
    for name, value in last.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node in DRIVEN or node.startswith("n_") or node.lower() in CONTROL_NODES:
            continue
        if not math.isfinite(value):
            raise spice.SpiceError(f"{path}: {name} is not a number")
        if 0.05 < value < vdd - 0.05:
            found[node] = value
    for node in BIAS_NODES + ("xmdac.cmfb", "outp", "outn"):
        if node not in found:
            raise spice.SpiceError(f"{path}: no guess for {node}")
    return found


def read_log(path, cases=CASES):
    """Operating points and rms noise of every case from the second reading's log."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no log")
    points, totals = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("point", "noise"):
            continue
        try:
            if fields[0] == "point" and len(fields) == 2 + len(POINT_KEYS):
                key, values = fields[1], [float(field) for field in fields[2:]]
                target = points
                value = dict(zip(POINT_KEYS, values))
            elif fields[0] == "noise" and len(fields) == 4:
                key, value = (fields[1], fields[2]), float(fields[3])
                target = totals
            else:
                raise ValueError
        except ValueError:
            raise spice.SpiceError(f"{path}: garbled line {line.strip()!r}") from None
        if key in target:
            raise spice.SpiceError(f"{path}: {key} appears twice")
        target[key] = value
    for case, kind, units, probes in cases:
        if case not in points:
            raise spice.SpiceError(f"{path}: no operating point of {case}")
        for probe in probes:
            if (case, probe) not in totals:
                raise spice.SpiceError(f"{path}: no noise of {probe} in {case}")
    return points, totals


def check_point(case, point, guess):
    """A point on its servos, outputs at VCM and the bias cell where the first reading found it."""
    if not all(math.isfinite(value) for value in point.values()):
        raise spice.SpiceError(f"{case}: operating point is not a number")
    vocm = (point["outp"] + point["outn"]) / 2
    problems = []
    if abs(vocm - point["vcm"]) > CM_LIMIT_V:
        problems.append(f"output common mode {vocm:.4f} V against VCM {point['vcm']:.4f} V")
    if abs(point["outp"] - point["outn"]) > DIFFERENTIAL_LIMIT_V:
        problems.append(f"differential output {point['outp'] - point['outn']:+.4f} V")
    # only a true DC solution has no voltage across the 1 TH inductors
    for node, servo in (("xmdac.cmfb", "srv"), ("xmdac.sump", "sdp"), ("xmdac.sumn", "sdn")):
        if abs(point[node] - point[servo]) > SERVO_LIMIT_V:
            problems.append(f"{node} {point[node]:.4f} V off its servo {point[servo]:.4f} V")
    for node in BIAS_NODES:
        if abs(point[node] - guess[node]) > BIAS_LIMIT_V:
            problems.append(f"{node} {point[node]:.4f} V against {guess[node]:.4f} V from 130 C")
    if problems:
        raise spice.SpiceError(f"{case}: no valid operating point: {'; '.join(problems)}")


def collect(totals, cases=CASES):
    """The estimates dict from the rms totals, every value positive and finite."""
    found = {"sampling": None, **{probe: {} for probe in PROBES}}
    for case, kind, units, probes in cases:
        for probe in probes:
            value = totals[case, probe]
            if not (math.isfinite(value) and value > 0):
                raise spice.SpiceError(f"noise of {probe} in {case} is {value!r}")
            if probe == "sampling":
                found["sampling"] = value
            else:
                found[probe][units] = value
    if found["sampling"] is None:
        raise spice.SpiceError("no sampling noise")
    return found


def ktc_v(capacitance, temp_c):
    """Differential rms kT/C noise of two sides of one capacitance each."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance)


# ---------------- runs ----------------

def corner_vdd(header_path):
    for line in Path(header_path).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise spice.SpiceError(f"{header_path}: no .param vdd")


def corner_temp(header_path):
    for line in Path(header_path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1])
    raise spice.SpiceError(f"{header_path}: no .temp")


def estimates(folder):
    """Differential rms noise in volts, 1 kHz to 10 GHz, of sampling and of what every set keeps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = corner_vdd(spice.header()), corner_temp(spice.header())

    deck, log, raw = folder / "noise_guess.sp", folder / "noise_guess.log", folder / "guess.raw"
    deck.write_text(guess_deck(folder))
    spice.run(deck, log, [raw])
    guess = guesses(raw, temp, vdd)

    deck, log = folder / "noise.sp", folder / "noise.log"
    deck.write_text(noise_deck(guess))
    spice.run(deck, log, [])
    points, totals = read_log(log)
    for case, kind, units, probes in CASES:
        check_point(case, points[case], guess)
    return collect(totals)


def main():
    folder = spice.run_folder()
    found = estimates(folder)
    temp = corner_temp(spice.header())
    print(f"sampling_uv = {found['sampling'] * 1e6:.2f}")
    for probe in PROBES:
        for units in SETS:
            print(f"{probe}_uv_{units} = {found[probe][units] * 1e6:.2f}")
    # against the nominal 32 units a side, which the wcs and bcs corners scale by 1.1 and 0.9
    print(f"sampling_ktc_ratio = {found['sampling'] / ktc_v(2 * SETS[0] * UNIT_F, temp):.3f}")
    spice.print_cpu("noise")


if __name__ == "__main__":
    spice.main(main, "noise")
