# ----------------------------------------------------------------
# startup.py : supply ramp, reset and two conversions
# ----------------------------------------------------------------
import os

from pincyc import correction

from . import convert, phases, rig, spice, waves

RAMP_NS = (100, 1100)
RESET_CLOCKS = 12
RELEASE_NS = 2000
INPUTS_V = (0.2718, -0.3141)
PROBES = ["v(decp)", "v(decm)"]


def deck(folder, schedule, step=spice.STEP_LIMITS[0]):
    stop = float(schedule.stop_ns) + 2
    ramp = f"pwl({RAMP_NS[0]}n 0 {RAMP_NS[1]}n {{vdd}})"
    change = float(schedule.start(phases.CLOCKS, 0))
    level = [(rig.VCM_V + sign * vin / 2) for vin in INPUTS_V for sign in (1, -1)]
    source_p = f"pwl(0 {level[0]:.6f} {change:.3f}n {level[0]:.6f} {change + 1:.3f}n {level[2]:.6f})"
    source_n = f"pwl(0 {level[1]:.6f} {change:.3f}n {level[1]:.6f} {change + 1:.3f}n {level[3]:.6f})"
    return f"""pincyc startup: supply ramp, reset and two conversions
{rig.includes(folder)}{rig.supplies(ramp)}{rig.inputs(source_p, source_n)}
* ---------------- register reset ----------------
{rig.driven("rstb", [(RELEASE_NS, stop + 10)])}
{rig.phase_sources(schedule)}
* ---------------- converter ----------------
{rig.core_instance()}
{rig.transient(stop, step, folder / "startup.dat", PROBES)}"""


def main():
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    schedule = phases.Schedule(reset_clocks=RESET_CLOCKS, conversions=len(INPUTS_V))
    cost = spice.run_counted(lambda step: deck(folder, schedule, step), folder / "startup.sp",
                             folder / "startup.log", [folder / "startup.dat"])
    spice.print_cost("start-up run", cost)
    wave = waves.read_wrdata(folder / "startup.dat", PROBES)
    codes, ideal = [], []
    for conversion, vin in enumerate(INPUTS_V):
        decisions = convert.decisions_of(wave, schedule, vdd, conversion)
        codes.append(correction.code(decisions))
        ideal.append(correction.ideal_code(vin))
        print(f"conversion {conversion + 1}: vin {vin:+.4f} V  code {codes[-1]:4d}  ideal {ideal[-1]:4d}")
    print(f"code_error_lsb = {waves.code_error(codes, ideal)}")
    spice.print_cpu("the start-up run")


if __name__ == "__main__":
    spice.main(main, "startup")
