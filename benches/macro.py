# ----------------------------------------------------------------
# macro.py : conversions of the macro with its own logic
# ----------------------------------------------------------------
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from pincyc import correction, trim

from . import convert, phases, rig, spice, waves

INPUTS = rig.ROOT / "tests" / "cases" / "macro_inputs.csv"
MACRO = "xpincyc"
# the MDAC is its flat extraction, where the OTA's node tail is named xota_tail
TAIL = f"v({MACRO}.xcore.xmdac.xota_tail)"
SUMMING = (f"v({MACRO}.xcore.xmdac.sump)", f"v({MACRO}.xcore.xmdac.sumn)")
OUTPUTS = (f"v({MACRO}.outp)", f"v({MACRO}.outn)")
REGISTER = (f"v({MACRO}.decp)", f"v({MACRO}.decm)")
PHASES = tuple(f"v({MACRO}.{name})" for name in ("p1e", "p2e", "strobe"))
# nodes of phase_gen's strobe chain, from its ramp to STROBE
STROBE_CHAIN = (f"{MACRO}.xphase.sp", f"{MACRO}.xphase.sk", f"{MACRO}.strobe")
PINS = tuple(f"v({name})" for name in rig.DOUT + ["drdy", "clk"])

# switch controls at the MDAC's pins, by the phase that gates them
PIECES = range(5)
TOP_PLATE = {f"adac{j}": f"asum{j}" for j in PIECES} | {f"bout{j}": f"bsum{j}" for j in PIECES}
P1_GATED = ["sin", "muxs"] + [f"{name}{j}" for j in PIECES for name in ("aout", "acmi", "bcmi")]
P2_GATED = ["dacp", "dacn"] + [f"{name}{j}" for j in PIECES for name in ("adac", "asum", "bsum", "bout")]
CONTROLS = tuple(f"v({MACRO}.{name})" for name in sorted(set(P1_GATED + P2_GATED)))

PROBES = [*REGISTER, *(f"v({node})" for node in STROBE_CHAIN[:2]), "i(vvdd)", "i(vvdda)", "i(vvrefp)", "i(vvrefn)", "i(vvcm)", "v(ibias)",
          *OUTPUTS, TAIL, *SUMMING, *PHASES, *PINS, *CONTROLS]

# the transistor codes use the words found on the typical model
SETTING = trim.typical()
WORDS = (SETTING["trim1"], SETTING["trim2"])

# The adder's code leaves at the fall of CLK in clock 12 and is read a little later.
CODE_READ_NS = 15
TAIL_NS = 20


def schedule_of(conversions=1):
    return phases.Schedule(reset_clocks=rig.RESET_CLOCKS, conversions=conversions)


def code_ns(schedule, conversion=0):
    return schedule.start(phases.CLOCKS, conversion) + schedule.half_ns + CODE_READ_NS


def stop_ns(schedule):
    return float(code_ns(schedule)) + TAIL_NS


# delays after the rise of STROBE at which the sense bridges mark it, in ps
STROBE_MARKS_PS = (100, 200, 300, 400, 600)


def strobe_marks():
    """Sense-only bridges on the strobe chain, whose events give ngspice breakpoints at every strobe edge.

    A Newton iterate that ran away on a long step at the start of a strobe made the
    kit models return NaN, and every shorter retry then failed too (design notes 6.3).
    The bridges draw no current and drive only their own 1 fF marks.
    """
    sensed = list(STROBE_CHAIN) + [STROBE_CHAIN[-1]] * len(STROBE_MARKS_PS)
    delays = [1] * len(STROBE_CHAIN) + list(STROBE_MARKS_PS)
    lines = ["* ---------------- breakpoints at the strobe edges ----------------"]
    for k, (node, delay) in enumerate(zip(sensed, delays)):
        lines += [f"amark{k} [ {node} ] [ d_mark{k} ] strobe_sense_{delay}",
                  f"amark_out{k} [ d_mark{k} ] [ mark{k} ] strobe_mark",
                  f"cmark{k} mark{k} 0 1f"]
    lines += [f".model strobe_sense_{delay} adc_bridge (in_low={{vdd/2}} in_high={{vdd/2}} "
              f"rise_delay={delay}p fall_delay={delay}p)" for delay in sorted(set(delays))]
    lines.append(".model strobe_mark dac_bridge (out_low=0 out_high=1 t_rise=20p t_fall=20p)")
    return "\n".join(lines) + "\n"


def read_inputs(path=INPUTS):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(set(row) != {"vin_v"} for row in rows):
        raise ValueError(f"{path}: needs the single column vin_v")
    return [float(row["vin_v"]) for row in rows]


def deck(vin, folder, preset, step=spice.STEP_LIMITS[0], force=None, words=WORDS):
    """One conversion of the macro; force = (cycle, decision) sets tmode for the trim procedure."""
    schedule = schedule_of()
    stop = stop_ns(schedule)
    return f"""pincyc macro: one conversion of {vin:+.6f} V
{rig.includes(folder, ("pincyc_core.spice", "pincyc.spice"))}{rig.supplies()}{rig.dc_input(vin)}
* ---------------- clock and reset ----------------
{rig.clock_source(schedule)}{rig.reset_source(stop)}
* ---------------- converter ----------------
{rig.macro_instance(*words, force=force)}
{strobe_marks()}{rig.cmfb_preset(*preset, within=f"{MACRO}.")}
{rig.transient(stop, step, folder / "macro.dat", PROBES)}"""


def code_of(wave, schedule, vdd, conversion=0):
    """The adder's code at its pins, with drdy checked high."""
    at = float(code_ns(schedule, conversion)) * 1e-9
    if waves.level(wave["time"], wave["v(drdy)"], at, vdd) != 1:
        raise waves.WaveError(f"drdy is low when the code of conversion {conversion + 1} is read")
    bits = [waves.level(wave["time"], wave[f"v({name})"], at, vdd) for name in rig.DOUT]
    return int("".join(map(str, bits)), 2)


def switch_timing(wave, schedule, vdd):
    """Least summing-node lead and least P1/P2 non-overlap at the switch gates, in s."""
    time = wave["time"]
    begin, end = float(schedule.start(1)) * 1e-9, float(schedule.start(phases.CLOCKS)) * 1e-9

    def edges(name):
        found = waves.crossings(time, wave[f"v({MACRO}.{name})"], vdd / 2)
        return {kind: [t for t in times if begin <= t <= end] for kind, times in found.items()}

    lead = min(waves.least_lead(edges(summing)["fall"], edges(top)["fall"])
               for top, summing in TOP_PLATE.items() if edges(top)["fall"])

    def group(names):
        return [p for name in names for p in waves.pulses(time, wave[f"v({MACRO}.{name})"], vdd / 2)
                if begin <= p[0] <= end]

    gap = waves.least_gap(group(P1_GATED), group(P2_GATED), float(schedule.period_ns) * 1e-9)
    return lead, gap


def settled_instants(wave, schedule, vdd):
    """Ends of every hold and amplify phase of the conversion, 1 ns before the fall of P1E or P2E."""
    time = wave["time"]
    # P2E of the reset clock ends just after clock 1 starts, so the window opens a quarter in
    begin = float(schedule.start(1) + schedule.half_ns / 2) * 1e-9
    end = float(schedule.sample_ns(correction.DECISIONS)) * 1e-9
    instants = []
    for name in PHASES[:2]:
        instants += [t - 1e-9 for t in waves.crossings(time, wave[name], vdd / 2)["fall"] if begin < t < end]
    if len(instants) != 2 * correction.DECISIONS - 1:
        raise waves.WaveError(f"{len(instants)} phase ends in the conversion, not {2 * correction.DECISIONS - 1}")
    return sorted(instants)


def strobe_delays(wave, schedule, vdd):
    """Delay of each rise of STROBE after the rise of CLK that starts its clock, in s."""
    time = wave["time"]
    clocks = [t for t in waves.crossings(time, wave["v(clk)"], vdd / 2)["rise"]
              if t >= float(schedule.start(1)) * 1e-9]
    strobes = waves.crossings(time, wave[PHASES[2]], vdd / 2)["rise"]
    delays = []
    for rise in clocks:
        after = [t - rise for t in strobes if 0 < t - rise < float(schedule.period_ns) * 1e-9]
        if after:
            delays.append(after[0])
    if not delays:
        raise waves.WaveError("STROBE never rose after CLK")
    return delays


def measure(path, vin, vdd, words=WORDS):
    """Decisions, codes, supply power, OTA currents and switch timing of one run."""
    schedule = schedule_of()
    wave = waves.read_wrdata(path, PROBES)
    time = wave["time"]
    decisions = convert.decisions_of(wave, schedule, vdd, register=REGISTER)
    start, end = float(schedule.start(1)) * 1e-9, float(schedule.sample_ns(correction.DECISIONS) + 9) * 1e-9
    first = -waves.average(time, wave["i(vvdda)"], start, float(schedule.start(2)) * 1e-9)
    whole = -waves.average(time, wave["i(vvdda)"], start, end)
    lead, gap = switch_timing(wave, schedule, vdd)
    strobes = strobe_delays(wave, schedule, vdd)
    return {"vin": vin, "decisions": decisions,
            "code": code_of(wave, schedule, vdd), "python_code": correction.code(decisions, *words),
            "ideal": correction.ideal_code(vin),
            "power_w": rig.power(wave, time, start, end, vdd, waves.average),
            "ota_first_a": first, "ota_average_a": whole,
            "cm_error_v": waves.common_mode_error(time, *(wave[name] for name in OUTPUTS),
                                                  settled_instants(wave, schedule, vdd), rig.VCM_V),
            "tail_headroom_v": vdd - waves.minimum(time, wave[TAIL], start, end),
            "sum_min_v": min(waves.minimum(time, wave[name], start, end) for name in SUMMING),
            "lead_s": lead, "gap_s": gap, "strobe_s": (min(strobes), max(strobes))}


def one(index, vin, base, vdd, preset, force=None):
    folder = base / f"run_{index:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    cost = spice.run_counted(lambda step: deck(vin, folder, preset, step, force), folder / "macro.sp",
                             folder / "macro.log", [folder / "macro.dat"])
    found = measure(folder / "macro.dat", vin, vdd)
    found["cost"] = cost
    return found


def main():
    base = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    inputs = read_inputs()
    jobs = int(os.environ.get("PINCYC_JOBS", os.cpu_count() or 1))
    preset = rig.balanced_cmfb(base)
    print(f"CMFB preset: VCTRL {preset[0]:.4f} V, output common mode {preset[1]:.4f} V", file=sys.stderr)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: one(item[0], item[1], base, vdd, preset), enumerate(inputs)))
    for index, result in enumerate(results):
        spice.print_cost(f"conversion {index + 1:2d}", result["cost"])
    spice.print_cpu(f"{len(results)} conversions")

    with open(base / "macro.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["vin_v", "code", "python_code", "ideal", "decisions", "power_uw", "cpu_s", "timepoints"])
        for result in results:
            table.writerow([result["vin"], result["code"], result["python_code"], result["ideal"],
                            " ".join(map(str, result["decisions"])), f"{result['power_w'] * 1e6:.3f}",
                            f"{result['cost']['cpu_s']:.1f}", result["cost"]["timepoints"]])
            print(f"vin {result['vin']:+.4f} V  code {result['code']:4d}  ideal {result['ideal']:4d}  "
                  f"decisions {' '.join(f'{d:+d}' for d in result['decisions'])}")

    codes = [r["code"] for r in results]
    ideal = [r["ideal"] for r in results]
    power = sum(r["power_w"] for r in results) / len(results)
    ratio = waves.current_ratio(sum(r["ota_average_a"] for r in results) / len(results),
                                sum(r["ota_first_a"] for r in results) / len(results))
    strobe = (min(r["strobe_s"][0] for r in results), max(r["strobe_s"][1] for r in results))
    print(f"code_error_lsb = {waves.code_error(codes, ideal)}")
    print(f"code_offset_lsb = {waves.code_offset(codes, ideal):.3f}")
    print(f"adder_mismatch = {sum(r['code'] != r['python_code'] for r in results)}")
    print(f"summing_lead_ns = {min(r['lead_s'] for r in results) * 1e9:.2f}")
    print(f"phase_nonoverlap_ns = {min(r['gap_s'] for r in results) * 1e9:.2f}")
    print(f"strobe_delay_min_ns = {strobe[0] * 1e9:.1f}")
    print(f"strobe_delay_max_ns = {strobe[1] * 1e9:.1f}")
    print(f"cm_error_mv = {max(r['cm_error_v'] for r in results) * 1e3:.2f}")
    print(f"tail_headroom_mv = {min(r['tail_headroom_v'] for r in results) * 1e3:.1f}")
    print(f"sum_min_mv = {min(r['sum_min_v'] for r in results) * 1e3:.1f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"ota_current_ratio = {ratio:.4f}")
    print(f"cpu_s = {sum(r['cost']['cpu_s'] for r in results):.0f}")


if __name__ == "__main__":
    spice.main(main, "macro")
