ota_loop bench: OTA loop gain in the MDAC amplify and hold configurations
* ----------------------------------------------------------------
* ota_loop.sp : differential and common-mode loop gain of the OTA
* ----------------------------------------------------------------

* Both loops are measured with Middlebrook's double injection, a
* voltage run and a current run at the same break, combined as
* T = (Tv*Ti - 1)/(Tv + Ti + 2), with Tv = -v(y)/v(x) and
* Ti = i(y)/i(x) for currents into each side. The differential break
* sits between each summing node (y) and its OTA input (x), so the
* input capacitance stays in the feedback factor. The common-mode
* break is the 0 V source Vcmfb inside the OTA, between the CMFB
* capacitors (VCS, y) and the gates of the top sources (VCTRL, x).
*
* The switches are held statically. The amplify cases hold P2 (P1 = 0,
* P2 = vdd), with CR in parallel with CS. The hold cases repeat every
* set in P1 (P1 = vdd, P2 = 0), with CR away on its refresh and CS alone
* closing the common-mode loop. That static picture leaves out the
* charge sharing between CR and CS at each phase change, the clock
* feedthrough and charge injection of the CMFB switches, slewing in the
* first cycle, and the drift of VCTRL between refreshes. It also needs
* a DC servo on VCTRL, since the node has only capacitors in both
* phases.

* ---------------- one case ----------------
* units: capacitors A and B per side, in 74.6 fF units
.subckt loopcase vdd vcm0 bs1 bs0 p1 p1b p2 p2b units=1
.param wu = {7u*sqrt(units)}
ib     vdd    ibias  5u
rib    vdd    ibias  10meg
xb     vdd    0 ibias vbp vbpc vbn vbnc vcmi bias
rcm    vcm0   vcm    100
vmeas  vdd    vddota 0
xota   vddota 0 inp inn outp outn vcm vbp vbpc vbn vbnc bs1 bs0 p1 p1b p2 p2b ota

* feedback B, sampling A to the DAC level, switch parasitics
xbp    outp   sump   cap_cmim w={wu} l={wu}
xap    sump   0      cap_cmim w={wu} l={wu}
cpp    sump   0      15f
xbn    outn   sumn   cap_cmim w={wu} l={wu}
xan    sumn   0      cap_cmim w={wu} l={wu}
cpn    sumn   0      15f

* wiring, switches and comparator multiplexer
clp    outp   0      75f
cln    outn   0      75f

* differential break, INN on SUMP and INP on SUMN
vdp    inn    sump   dc 0 ac 0
vdn    sumn   inp    dc 0 ac 0
idp    0      inn    dc 0 ac 0
idn    inp    0      dc 0 ac 0
ldp    sump   vcmi   1e9
ldn    sumn   vcmi   1e9

* common-mode injection at the gate side of Vcmfb
icm    0      xota.vctrl dc 0 ac 0

* DC servo on VCTRL through 1 GH, open above 1 kHz
lsrv   xota.vctrl srv 1e9
bsrv   srv    0      v = max(0, min(v(vdd), v(vbp) + 10*((v(outp) + v(outn))/2 - v(vcm))))
.ends

* ---------------- supply, phases and bias states ----------------
vsup   vdd    0      {vdd}
vcm    vcm0   0      0.55
vhi    hi     0      {vdd}
vlo    lo     0      0

* ---------------- cases: phase, set units and bias state ----------------
* amplify: P1 = lo, P2 = hi; hold: P1 = hi, P2 = lo
xamp16  vdd vcm0 hi hi lo hi hi lo loopcase units=16
xamp8   vdd vcm0 hi hi lo hi hi lo loopcase units=8
xamp4   vdd vcm0 lo hi lo hi hi lo loopcase units=4
xamp2   vdd vcm0 lo hi lo hi hi lo loopcase units=2
xamp1   vdd vcm0 lo lo lo hi hi lo loopcase units=1
xhold16 vdd vcm0 hi hi hi lo lo hi loopcase units=16
xhold8  vdd vcm0 hi hi hi lo lo hi loopcase units=8
xhold4  vdd vcm0 lo hi hi lo lo hi loopcase units=4
xhold2  vdd vcm0 lo hi hi lo lo hi loopcase units=2
xhold1  vdd vcm0 lo lo hi lo lo hi loopcase units=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set cases = ( amp16 amp8 amp4 amp2 amp1 hold16 hold8 hold4 hold2 hold1 )

* ---------------- operating point ----------------
* Stop at once without an operating point, since every AC run would
* repeat the failed search.
let opdone = 0
op
let opdone = length(v(xamp16.vcmi))
if opdone = 0
  echo Error: no operating point and no loop gains
  quit
end
let vcmi_v         = v(xamp16.vcmi)
let ota_full_ua    = i(v.xamp16.vmeas)*1e6
let ota_half_ua    = i(v.xamp4.vmeas)*1e6
let ota_quarter_ua = i(v.xamp1.vmeas)*1e6
let vctrl_vbp_mv   = (v(xamp16.xota.vctrl) - v(xamp16.vbp))*1e3
print vcmi_v ota_full_ua ota_half_ua ota_quarter_ua vctrl_vbp_mv

* ---------------- differential runs, voltage then current ----------------
foreach case $cases
  alter @v.x{$case}.vdp[acmag] = 1
  alter @v.x{$case}.vdn[acmag] = 1
end
ac dec 20 1k 2g
foreach case $cases
  alter @v.x{$case}.vdp[acmag] = 0
  alter @v.x{$case}.vdn[acmag] = 0
  alter @i.x{$case}.idp[acmag] = 1
  alter @i.x{$case}.idn[acmag] = 1
end
ac dec 20 1k 2g

* ---------------- common-mode runs, voltage then current ----------------
foreach case $cases
  alter @i.x{$case}.idp[acmag] = 0
  alter @i.x{$case}.idn[acmag] = 0
  alter @v.x{$case}.xota.vcmfb[acmag] = 1
end
ac dec 20 1k 2g
foreach case $cases
  alter @v.x{$case}.xota.vcmfb[acmag] = 0
  alter @i.x{$case}.icm[acmag] = 1
end
ac dec 20 1k 2g

* ---------------- loop gains ----------------
* ac1 to ac4 are the four runs above, in order
foreach case $cases
  let tv = -ac1.v(x{$case}.sump)/ac1.v(x{$case}.inn)
  let k  = ac2.i(v.x{$case}.vdp)
  let ti = k/(1 - k)
  let t  = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop_diff_{$case}.dat t
  let tv = -ac3.v(x{$case}.xota.vcs)/ac3.v(x{$case}.xota.vctrl)
  let k  = ac4.i(v.x{$case}.xota.vcmfb)
  let ti = k/(1 - k)
  let t  = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop_cm_{$case}.dat t
end
.endc
.end
