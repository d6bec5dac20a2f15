# ----------------------------------------------------------------
# trim_transistors.py : the trim procedure on the transistors
# ----------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from pincyc import correction, trim

from . import convert, rig, spice

STROBE_NS = 355


def requests():
    """Every conversion the procedure can ask for: both cycles, both forced decisions."""
    found = []
    for cycle in (2, 1):
        for transition, vin in trim.inputs(cycle):
            for decision in trim.forced_pair(transition):
                found.append((vin, (cycle, decision)))
    if len(found) > trim.LIMIT:
        raise ValueError(f"{len(found)} conversions against the procedure's {trim.LIMIT}")
    return found


def one(index, vin, force, base, vdd, preset):
    folder = base / f"run_{index:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run_steps(lambda step: convert.deck(vin, STROBE_NS, folder, preset, step, force),
                    folder / "convert.sp", folder / "convert.log", [folder / "convert.dat"])
    return convert.measure(folder / "convert.dat", vin, STROBE_NS, vdd)["decisions"]


def main():
    base = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    jobs = int(os.environ.get("PINCYC_JOBS", os.cpu_count() or 1))
    preset = rig.balanced_cmfb(base)
    wanted = requests()

    # The decisions do not depend on the words, so every conversion runs first,
    # side by side, and the procedure then reads them unchanged.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda item: one(item[0], *item[1], base, vdd, preset), enumerate(wanted)))
    decisions = {(round(vin, 9), force): result for (vin, force), result in zip(wanted, found)}
    spice.print_cpu(f"{len(found)} conversions")

    def on_transistors(vin, force, trim1, trim2):
        result = decisions[(round(vin, 9), force)]
        if result[force[0] - 1] != force[1]:
            raise trim.TrimError(f"{vin:+.5f} V: cycle {force[0]} decided {result[force[0] - 1]:+d}, "
                                 f"not the forced {force[1]:+d}")
        return correction.code(result, trim1, trim2)

    for (vin, force), result in zip(wanted, found):
        print(f"vin {vin:+.6f} V  forced d{force[0]} = {force[1]:+d}  "
              f"decisions {' '.join(f'{d:+d}' for d in result)}", file=sys.stderr)
    trim1, trim2, used = trim.find_words(on_transistors)
    typical = trim.typical()
    print(f"trim words on the transistors: {trim1:+d} and {trim2:+d} in {used} conversions; "
          f"on the typical model: {typical['trim1']:+d} and {typical['trim2']:+d}", file=sys.stderr)
    print(f"trim1_word = {trim1}")
    print(f"trim2_word = {trim2}")


if __name__ == "__main__":
    spice.main(main, "trim_transistors")
