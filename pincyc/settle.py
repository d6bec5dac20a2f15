# ----------------------------------------------------------------
# settle.py : first-cycle settling of the MDAC
# ----------------------------------------------------------------
import sys

from . import correction, phases, rig, spice, waves

# full-scale input with d1 = +1 gives the largest first residue (+0.5 V)
VIN_V = 0.5
SLOW = 8
PROBES = ["v(outp)", "v(outn)"]
CONTROLS = [name for name in phases.CONTROLS if name != "STROBE"]


def deck(folder, slow, step=spice.STEP_LIMITS[0]):
    schedule = phases.Schedule(period_ns=phases.PERIOD_NS * slow, preset=True)
    stop = float(schedule.start(3))
    amplify = [schedule.phase(1, "P2")]
    rest = phases.complement(amplify, schedule.stop_ns)
    controls = " ".join(name.lower() for name in CONTROLS[9:])
    return f"""pincyc mdac_settle: first cycle at {1.2 / slow:.3f} MHz
{rig.includes(folder, ("mdac.spice",))}{rig.supplies()}{rig.dc_input(VIN_V)}
{rig.phase_sources(schedule, CONTROLS)}
* ---------------- DAC selects ----------------
{rig.driven("dacp", amplify)}{rig.driven("dacz", rest)}
* ---------------- MDAC and its bias ----------------
xbias vdd 0 ibias vbp vbpc vbn vbnc vcmi bias
xmdac vdd vdda 0 vinp vinn outp outn vrefp vrefn vcm vcmi
+ vbp vbpc vbn vbnc cmpp cmpn sin orst muxs dacp 0 dacz bs1 bs0 p1 p1b p2 p2b
+ {controls}
+ mdac
* the two comparators' input capacitors behind the multiplexer
xcmpp1 cmpp 0 cap_cmim w=9u l=9u
xcmpp2 cmpp 0 cap_cmim w=9u l=9u
xcmpn1 cmpn 0 cap_cmim w=9u l=9u
xcmpn2 cmpn 0 cap_cmim w=9u l=9u

{rig.transient(stop, step, folder / "settle.dat", PROBES)}"""


def residue(path, slow):
    """Differential output 1 ns before the first amplify phase's early phase ends."""
    schedule = phases.Schedule(period_ns=phases.PERIOD_NS * slow, preset=True)
    wave = waves.read_wrdata(path, PROBES)
    at = (float(schedule.phase(1, "P2E")[1]) - 1) * 1e-9
    difference = wave["v(outp)"] - wave["v(outn)"]
    return waves.average(wave["time"], difference, at - 0.5e-9, at + 0.5e-9)


def error_lsb(fast, settled):
    """Residue error referred to the input: the first residue carries twice the input."""
    return abs(fast - settled) / 2 / correction.LSB_VOLTS


def main():
    base = spice.run_folder()
    found = {}
    for slow in (1, SLOW):
        folder = base / f"clock_{slow}"
        folder.mkdir(parents=True, exist_ok=True)
        spice.run_steps(lambda step: deck(folder, slow, step), folder / "settle.sp", folder / "settle.log",
                        [folder / "settle.dat"])
        found[slow] = residue(folder / "settle.dat", slow)
    print(f"first residue {found[1]:+.6f} V at 1.2 MHz, {found[SLOW]:+.6f} V at 1/{SLOW} of it",
          file=sys.stderr)
    print(f"error_lsb = {error_lsb(found[1], found[SLOW]):.4f}")


if __name__ == "__main__":
    spice.main(main, "mdac_settle")
