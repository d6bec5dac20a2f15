# ----------------------------------------------------------------
# convert.py : converter bench on sixteen DC inputs
# ----------------------------------------------------------------
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pincyc import correction, trim
from pincyc import model as pincyc_model

from . import phases, rig, spice, waves

INPUTS = rig.ROOT / "tests" / "cases" / "convert_inputs.csv"
RESET_CLOCKS = 1
# the MDAC is its flat extraction, where the OTA's node tail is named xota_tail
TAIL = "v(xcore.xmdac.xota_tail)"
SUMMING = ("v(xcore.xmdac.sump)", "v(xcore.xmdac.sumn)")
PROBES = ["v(decp)", "v(decm)", "i(vvdd)", "i(vvdda)", "i(vvrefp)", "i(vvrefn)", "i(vvcm)", "v(ibias)",
          "v(outp)", "v(outn)", TAIL, *SUMMING]

# the transistor codes use the words found on the typical model
SETTING = trim.typical()
WORDS = (SETTING["trim1"], SETTING["trim2"])

# The run stops once the last decision is read, so the reset clocks at the end
# of the conversion are left out of the power average, which they would lower.
TAIL_NS = 10


def stop_ns(schedule):
    return float(schedule.sample_ns(correction.DECISIONS)) + TAIL_NS


def settled_instants(schedule):
    """Ends of every hold and amplify phase of the conversion, 1 ns early, in s."""
    instants = [float(schedule.phase(clock, "P1E")[1]) - 1 for clock in range(1, correction.DECISIONS + 1)]
    instants += [float(schedule.phase(clock, "P2E")[1]) - 1 for clock in range(1, correction.DECISIONS)]
    return [t * 1e-9 for t in sorted(instants)]


def read_inputs(path=INPUTS):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(set(row) != {"vin_v", "strobe_ns"} for row in rows):
        raise ValueError(f"{path}: needs the columns vin_v and strobe_ns")
    return [(float(row["vin_v"]), float(row["strobe_ns"])) for row in rows]


def deck(vin, strobe_ns, folder, preset, step=spice.STEP_LIMITS[0], force=None):
    """One conversion; force = (cycle, decision) drives that cycle's register through FORCE_EN."""
    schedule = phases.Schedule(reset_clocks=RESET_CLOCKS, strobe_ns=strobe_ns)
    stop = stop_ns(schedule)
    forcing = rig.forced(schedule, *force) if force else ""
    return f"""pincyc convert: one conversion of {vin:+.6f} V
{rig.includes(folder)}{rig.supplies()}{rig.dc_input(vin)}
* ---------------- register reset ----------------
{rig.driven("rstb", [(100, stop + 10)])}
{rig.phase_sources(schedule)}{forcing}
* ---------------- converter ----------------
{rig.core_instance(("force_en", "force1", "force0") if force else ("0", "0", "0"))}
{rig.cmfb_preset(*preset)}
{rig.transient(stop, step, folder / "convert.dat", PROBES)}"""


def decisions_of(wave, schedule, vdd, conversion=0, register=("v(decp)", "v(decm)")):
    """The eleven registered decisions, read in phase 2 of each clock."""
    found = []
    for clock in range(1, correction.DECISIONS + 1):
        at = float(schedule.sample_ns(clock, conversion)) * 1e-9
        up = waves.level(wave["time"], wave[register[0]], at, vdd)
        down = waves.level(wave["time"], wave[register[1]], at, vdd)
        found.append(correction.decision(up, down))
    return found


def measure(path, vin, strobe_ns, vdd):
    """Decisions, code, supply power and OTA currents of one run."""
    schedule = phases.Schedule(reset_clocks=RESET_CLOCKS, strobe_ns=strobe_ns)
    wave = waves.read_wrdata(path, PROBES)
    time = wave["time"]
    decisions = decisions_of(wave, schedule, vdd)
    start, end = float(schedule.start(1)) * 1e-9, (stop_ns(schedule) - 1) * 1e-9
    first = -waves.average(time, wave["i(vvdda)"], start, float(schedule.start(2)) * 1e-9)
    whole = -waves.average(time, wave["i(vvdda)"], start, end)
    return {"vin": vin, "strobe_ns": strobe_ns, "decisions": decisions,
            "code": correction.code(decisions, *WORDS), "ideal": correction.ideal_code(vin),
            "power_w": rig.power(wave, time, start, end, vdd, waves.average),
            "ota_first_a": first, "ota_average_a": whole,
            "cm_error_v": waves.common_mode_error(time, wave["v(outp)"], wave["v(outn)"],
                                                  settled_instants(schedule), rig.VCM_V),
            "tail_headroom_v": vdd - waves.minimum(time, wave[TAIL], start, end),
            "sum_min_v": min(waves.minimum(time, wave[name], start, end) for name in SUMMING)}


def one(index, vin, strobe_ns, base, vdd, preset):
    folder = base / f"run_{index:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    cost = spice.run_counted(lambda step: deck(vin, strobe_ns, folder, preset, step), folder / "convert.sp",
                             folder / "convert.log", [folder / "convert.dat"])
    found = measure(folder / "convert.dat", vin, strobe_ns, vdd)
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
        results = list(pool.map(lambda item: one(item[0], *item[1], base, vdd, preset), enumerate(inputs)))
    for index, result in enumerate(results):
        spice.print_cost(f"conversion {index + 1:2d}", result["cost"])
    spice.print_cpu(f"{len(results)} conversions")

    with open(base / "convert.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["vin_v", "strobe_ns", "code", "ideal", "decisions", "power_uw"])
        for result in results:
            table.writerow([result["vin"], result["strobe_ns"], result["code"], result["ideal"],
                            " ".join(map(str, result["decisions"])), f"{result['power_w'] * 1e6:.3f}"])
            print(f"vin {result['vin']:+.4f} V  strobe {result['strobe_ns']:.0f} ns  "
                  f"code {result['code']:4d}  ideal {result['ideal']:4d}  "
                  f"decisions {' '.join(f'{d:+d}' for d in result['decisions'])}")

    error = waves.code_error([r["code"] for r in results], [r["ideal"] for r in results])
    power = sum(r["power_w"] for r in results) / len(results)
    ratio = waves.current_ratio(sum(r["ota_average_a"] for r in results) / len(results),
                                sum(r["ota_first_a"] for r in results) / len(results))
    print(f"code_error_lsb = {error}")
    print(f"code_offset_lsb = {waves.code_offset([r['code'] for r in results], [r['ideal'] for r in results]):.3f}")
    print(f"cm_error_mv = {max(r['cm_error_v'] for r in results) * 1e3:.2f}")
    print(f"tail_headroom_mv = {min(r['tail_headroom_v'] for r in results) * 1e3:.1f}")
    print(f"sum_min_mv = {min(r['sum_min_v'] for r in results) * 1e3:.1f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"ota_current_ratio = {ratio:.4f}")

    # the model's own block runs at this corner; mismatch samples carry no model row
    if os.environ.get("SIGNOFF_CORNER") == "tt" and not os.environ.get("SIGNOFF_SEED"):
        print(f"model_agreement_lsb = {agreement(base, results)}")


def agreement(base, results):
    """Largest difference of the noiseless model's codes from the transistors' on the same inputs."""
    from . import model as model_bench
    capacitors = pincyc_model.read_capacitors(Path(spice.netlist()).read_text())
    found = model_bench.converter(base / "model", spice.header(), capacitors, noise=False)
    model_bench.report("tt for the agreement", found, float(os.environ["SIGNOFF_TEMP"]), noise=False)
    vin = [r["vin"] for r in results]
    codes = found.codes(vin, *WORDS)
    worst = 0
    for result, code in zip(results, codes):
        print(f"vin {result['vin']:+.4f} V  transistors {result['code']:4d}  model {int(code):4d}", file=sys.stderr)
        worst = max(worst, abs(int(code) - result["code"]))
    spice.print_cpu("the conversions and the model's block runs")
    return worst


if __name__ == "__main__":
    spice.main(main, "convert")
