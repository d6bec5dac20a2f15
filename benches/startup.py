# ----------------------------------------------------------------
# startup.py : supply ramp, reset and two conversions
# ----------------------------------------------------------------
import os
import sys

from pincyc import correction

from . import convert, phases, rig, spice, waves

RAMP_NS = (100, 1100)
# RSTB is released well after the ramp, so the first conversion starts 10 us after time zero
RELEASE_NS = 8000
INPUTS_V = (0.2718, -0.3141)
PROBES = [*convert.REGISTER, *convert.PINS, "i(vvdd)"]


def reset_clocks(release_ns=RELEASE_NS):
    """Clocks before clock 1: the synchroniser counts three falls of P2 after the release."""
    return int(release_ns // float(phases.PERIOD_NS)) + 3


def deck(folder, schedule, step=spice.STEP_LIMITS[0]):
    stop = convert.stop_ns(schedule) if schedule.conversions == 1 else \
        float(convert.code_ns(schedule, schedule.conversions - 1)) + convert.TAIL_NS
    ramp = f"pwl({RAMP_NS[0]}n 0 {RAMP_NS[1]}n {{vdd}})"
    change = float(schedule.start(phases.CLOCKS, 0))
    level = [(rig.VCM_V + sign * vin / 2) for vin in INPUTS_V for sign in (1, -1)]
    source_p = f"pwl(0 {level[0]:.6f} {change:.3f}n {level[0]:.6f} {change + 1:.3f}n {level[2]:.6f})"
    source_n = f"pwl(0 {level[1]:.6f} {change:.3f}n {level[1]:.6f} {change + 1:.3f}n {level[3]:.6f})"
    return f"""pincyc startup: supply ramp, reset and two conversions
{rig.includes(folder)}{rig.supplies(ramp)}{rig.inputs(source_p, source_n)}
* ---------------- clock and reset ----------------
{rig.clock_source(schedule)}{rig.reset_source(stop, RELEASE_NS)}
* ---------------- converter ----------------
{rig.macro_instance(*convert.WORDS)}
{rig.transient(stop, step, folder / "startup.dat", PROBES)}"""


def main():
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    schedule = phases.Schedule(reset_clocks=reset_clocks(), conversions=len(INPUTS_V))
    costs = []
    attempts = spice.run_steps(lambda step: deck(folder, schedule, step), folder / "startup.sp",
                               folder / "startup.log", [folder / "startup.dat"], costs)
    wave = waves.read_wrdata(folder / "startup.dat", PROBES)
    codes, ideal, mismatch = [], [], 0
    for conversion, vin in enumerate(INPUTS_V):
        decisions = convert.decisions_of(wave, schedule, vdd, conversion)
        codes.append(convert.code_of(wave, schedule, vdd, conversion))
        mismatch += codes[-1] != correction.code(decisions, *convert.WORDS)
        ideal.append(correction.ideal_code(vin))
        print(f"conversion {conversion + 1}: vin {vin:+.4f} V  code {codes[-1]:4d}  ideal {ideal[-1]:4d}")
    print(f"code_error_lsb = {waves.code_error(codes, ideal)}")
    print(f"adder_mismatch = {mismatch}")
    counted = spice.counts(folder / "startup.log")
    print(f"start-up run: cpu {sum(costs):.1f} s in {attempts} attempt(s), {counted['timepoints']} time points, "
          f"{counted['rejected']} rejected, {counted['iterations']} iterations (last attempt)", file=sys.stderr)
    spice.print_cpu("the start-up run")


if __name__ == "__main__":
    spice.main(main, "startup")
