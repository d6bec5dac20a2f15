# ----------------------------------------------------------------
# rig.py : bench sources shared by the command benches
# ----------------------------------------------------------------
import os
from pathlib import Path

from . import phases, spice

ROOT = Path(__file__).resolve().parent.parent

REFP_V = 0.80
REFN_V = 0.30
VCM_V = 0.55
IBIAS_A = 5e-6
IBIAS_SHUNT_OHM = 10e6

# supply sources whose power is counted, with their DC levels
COUNTED = {"i(vvdd)": "vdd", "i(vvdda)": "vdd", "i(vvrefp)": REFP_V, "i(vvrefn)": REFN_V, "i(vvcm)": VCM_V}


COSIM_MODEL = ROOT / "build" / "verilator" / "pincyc_cosim.spice"


def includes(folder, spice_files=("pincyc_core.spice",), header=None):
    lines = [f".include {header or spice.header()}", f".include {spice.netlist()}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in spice_files]
    if "pincyc.spice" in spice_files:
        if not COSIM_MODEL.is_file():
            raise spice.SpiceError(f"{COSIM_MODEL} is missing; make cosim builds it")
        lines.append(f".include {COSIM_MODEL}")
    return "\n".join(lines) + "\n"


def supplies(vdd_source="{vdd}"):
    """Supplies, references and bias current through their source impedances."""
    return f"""
* ---------------- supplies, references and bias ----------------
vvdd    vdd       0 {vdd_source}
vvdda   vdda      0 {vdd_source}
vvrefp  vrefp_s   0 {REFP_V}
vvrefn  vrefn_s   0 {REFN_V}
vvcm    vcm_s     0 {VCM_V}
rvrefp  vrefp_s   vrefp 100
rvrefn  vrefn_s   vrefn 100
rvcm    vcm_s     vcm   100
* pad capacitance of the reference pins, as a real pin has
cpadp   vrefp     0     1p
cpadn   vrefn     0     1p
cpadc   vcm       0     1p
ibias   0         ibias {IBIAS_A}
ribias  ibias     0     {IBIAS_SHUNT_OHM}
"""


def inputs(vin_source_p, vin_source_n):
    """Input sources about VCM through the source resistance."""
    return f"""
* ---------------- input through the source resistance ----------------
vinp_s  vinp_s    0 {vin_source_p}
vinn_s  vinn_s    0 {vin_source_n}
rinp    vinp_s    vinp 1k
rinn    vinn_s    vinn 1k
"""


def dc_input(vin):
    return inputs(f"{VCM_V + vin / 2:.9f}", f"{VCM_V - vin / 2:.9f}")


def driven(node, spans, rise_points=0):
    """A bench logic signal: PWL with 1 ns edges through 100 ohm straight into the IP's gates."""
    return (f"v{node} {node}_s 0 pwl({phases.pwl(spans, rise_points=rise_points)})\n"
            f"r{node} {node}_s {node} 100\n")


# A step that ran long into the rise of the strobe let a Newton iterate run away, the
# kit models returned NaN and every shorter retry failed too (design notes 7.1). Four
# points on each rising ramp of STROBE start ngspice again from short steps.
STROBE_RISE_POINTS = 4


def phase_sources(schedule, names=phases.CONTROLS):
    """Bench phases of a schedule, and CLK through 50 ohm, for the MDAC's block runs."""
    windows = schedule.windows()
    lines = ["* ---------------- bench phases ----------------"]
    lines += [driven(name.lower(), windows[name], STROBE_RISE_POINTS if name == "STROBE" else 0)
              for name in names]
    return "\n".join(lines) + "\n" + clock_source(schedule)


def clock_source(schedule):
    """CLK through 50 ohm with 1 ns edges, the only timing the macro is given."""
    return (f"vclk clk_s 0 pwl({phases.pwl(schedule.clock_windows())})\n"
            "rclk clk_s clk 50\n")


# RSTB is held low from time zero and released before the first fall of P2; the reset
# synchroniser then starts clock 1 at the fourth rise of CLK.
RELEASE_NS = 100
RESET_CLOCKS = 3


def reset_source(stop_ns, release_ns=RELEASE_NS):
    return driven("rstb", [(release_ns, stop_ns + 10)])


def core_instance(force=("0", "0", "0")):
    """The analog converter with bench phases and the kit-cell decision register of dac_ctrl.

    force names the nodes of FORCE_EN, FORCE1 and FORCE0.
    """
    controls = " ".join(name.lower() for name in phases.CONTROLS[10:])
    return ("xcore vdd vdda 0 vinp vinn vrefp vrefn vcm ibias strobe\n"
            "+ sin orst muxs bs1 bs0 p1 p1b p2 p2b\n"
            f"+ {controls}\n"
            "+ dacp dacn dacz up dn vbn vbnc outp outn pincyc_core\n"
            f"xctrl vdd 0 clk p2 rstb up dn {' '.join(force)} decp decm dacp dacn dacz dac_ctrl\n"
            "* the register outputs drive the adder\n"
            "cdecp   decp 0 5f\n"
            "cdecm   decm 0 5f\n")


def forced(schedule, cycle, decision):
    """FORCE_EN and the forced bits around the CLK fall that registers one cycle's decision."""
    if decision not in (-1, 0, 1):
        raise ValueError(f"forced decision {decision!r} is not -1, 0 or +1")
    window = [(schedule.start(cycle) + 200, schedule.start(cycle) + schedule.half_ns + 200)]
    lines = [driven("force_en", window)]
    lines.append(driven("force1", window if decision > 0 else []))
    lines.append(driven("force0", window if decision < 0 else []))
    return "* ---------------- forced decision ----------------\n" + "".join(lines)


def word_bits(value, bits):
    """Two's complement bits of a word, MSB first."""
    if not -(1 << (bits - 1)) <= value < (1 << bits):
        raise ValueError(f"{value} does not fit {bits} bits")
    return [(value >> k) & 1 for k in reversed(range(bits))]


def tmode_of(force):
    """tmode word of a forced (cycle, decision), or 0."""
    if force is None:
        return 0
    cycle, decision = force
    if cycle not in (1, 2) or decision not in (-1, 0, 1):
        raise ValueError(f"cannot force cycle {cycle} to {decision!r}")
    return cycle << 2 | {1: 0b01, 0: 0b10, -1: 0b11}[decision]


DOUT = [f"dout{k}" for k in range(9, -1, -1)]


def macro_instance(trim1=0, trim2=0, force=None):
    """The macro with its trim words and tmode tied to the rails, and its pads loaded."""
    ties = ["vdd" if bit else "0" for bit in
            word_bits(trim1, 8) + word_bits(trim2, 8) + word_bits(tmode_of(force), 4)]
    lines = ["xpincyc vdd vdda 0 vinp vinn vrefp vrefn vcm ibias clk rstb",
             f"+ {' '.join(ties)}",
             f"+ {' '.join(DOUT)} drdy pincyc",
             "* output pads"]
    lines += [f"c{name} {name} 0 10f" for name in DOUT + ["drdy"]]
    return "\n".join(lines) + "\n"


def power(wave, time, start, end, vdd, average):
    """Average power from every supply and bias pin over a window."""
    total = 0.0
    for name, volts in COUNTED.items():
        total += -(vdd if volts == "vdd" else volts) * average(time, wave[name], start, end)
    pin = wave["v(ibias)"] * (IBIAS_A - wave["v(ibias)"] / IBIAS_SHUNT_OHM)
    return total + average(time, pin, start, end)


# ---------------------------------------------------------------- CMFB preset

TEMPERATURE_WALK = """* The bias cell has false operating points when cold, so the point is
* found at 130 C and followed down to the corner's temperature in steps
* of at most 5 K.
let corner_temp = $temp
let steps = ceil((130 - corner_temp)/5) + 1
let step = (corner_temp - 130)/steps
let stop = corner_temp + step/10
dc temp 130 $&stop $&step"""

CMFB_NODE = "xcore.xmdac.cmfb"


def cmfb_deck(folder):
    """Operating point of the bias cell and the OTA with the CMFB's DC law, VCTRL = VBN + VOCM - VCM."""
    return f"""pincyc cmfb preset: balanced CMFB of the OTA
.include {spice.header()}
.include {spice.netlist()}
vsup    vdd    0      {{vdd}}
vvcm    vcm    0      {VCM_V}
ibias   0      ibias  {IBIAS_A}
ribias  ibias  0      {IBIAS_SHUNT_OHM}
xbias   vdd 0 ibias vbp vbpc vbn vbnc vcmi bias
vbs1    bs1    0      {{vdd}}
vbs0    bs0    0      {{vdd}}
vp1     p1     0      0
vp1b    p1b    0      {{vdd}}
vp2     p2     0      {{vdd}}
vp2b    p2b    0      0
xota    vdd 0 inp inn outp outn vcm vbp vbpc vbn vbnc bs1 bs0 p1 p1b p2 p2b vctrl vctrl ota
bsrv    es     0      v = -(v(outp) - v(outn))
lsrv    es     e      1e6
csrv    e      0      1
bip     inp    0      v = v(vcmi) + v(e)/2
bin     inn    0      v = v(vcmi) - v(e)/2
bcm     vctrl  0      v = v(vbn) + (v(outp) + v(outn))/2 - v(vcm)
.nodeset v(outp)=0.55 v(outn)=0.55 v(xota.xp)={{vdd-0.5}} v(xota.xn)={{vdd-0.5}} v(vctrl)=0.3 v(xota.vtop)={{vdd-0.4}} v(e)=0
.nodeset v(vbn)=0.3 v(vbp)={{vdd-0.45}} v(vbnc)=0.55 v(vbpc)={{vdd-0.7}} v(vcmi)={{vdd-0.85}}
btemper temper 0      v = temper
.control
set num_threads=1
{TEMPERATURE_WALK}
let last = length(v(vctrl)) - 1
let at_temp = v(temper)[last]
let vctrl_v = v(vctrl)[last]
let outp_v = v(outp)[last]
let outn_v = v(outn)[last]
let vbn_v = v(vbn)[last]
echo preset temp $&at_temp vctrl $&vctrl_v vocm $&outp_v $&outn_v vbn $&vbn_v
.endc
.end
"""


def balanced_cmfb(folder):
    """VCTRL and the output common mode that the CMFB settles at, from one operating point.

    The converter benches start from this charge on the CMFB capacitors, so
    the first conversion need not wait for the refresh to converge.
    """
    deck = Path(folder) / "cmfb.sp"
    log = Path(folder) / "cmfb.log"
    deck.write_text(cmfb_deck(folder))
    spice.run(deck, log, [])
    found = [line.split() for line in log.read_text().splitlines() if line.startswith("preset ")]
    if len(found) != 1 or len(found[0]) != 10:
        raise spice.SpiceError(f"{log}: no preset line")
    temp, vctrl, outp, outn, vbn = (float(found[0][i]) for i in (2, 4, 6, 7, 9))
    if abs(temp - float(os.environ.get("SIGNOFF_TEMP", temp))) > 0.01:
        raise spice.SpiceError(f"{log}: the temperature sweep stopped at {temp} C")
    vocm = (outp + outn) / 2

    # At the cold corners ngspice may reach this point only through its
    # transient fallback, so the point is taken only where it obeys the CMFB's law.
    if not (0.05 < vctrl < 1.0 and abs(vocm - VCM_V) < 0.1 and abs((vocm - VCM_V) - (vctrl - vbn)) < 0.003):
        raise spice.SpiceError(f"{log}: no balanced operating point "
                               f"(vctrl {vctrl} V, vbn {vbn} V, outputs {outp} V, {outn} V)")
    return vctrl, vocm


def cmfb_preset(vctrl, vocm, within=""):
    """Initial charge of the CMFB and the outputs; within names the instance that holds xcore."""
    return (f".ic v({within}{CMFB_NODE})={vctrl:.6f} v({within}outp)={vocm:.6f} v({within}outn)={vocm:.6f}\n")


def transient(stop_ns, step, data, probes, print_ns=2):
    """Transient to stop_ns, writing the probes to data as a table.

    A deck with the macro's bridges runs at ngspice's trtol of 1 for XSPICE
    decks. At trtol 7 the steps across a strobe edge were long enough to hold
    a StrongARM latch at its balance point, because its nodes carry less charge
    than chgtol, and both comparators then read high.
    """
    return f""".tran {print_ns}n {stop_ns:.3f}n 0 {step}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(probes)}
run
rusage all
wrdata {data} {' '.join(probes)}
.endc
.end
"""
