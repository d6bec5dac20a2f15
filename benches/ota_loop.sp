ota_loop bench: OTA loop gain in the MDAC amplify and hold configurations
* ----------------------------------------------------------------
* ota_loop.sp : differential and common-mode loop gain of the OTA
* ----------------------------------------------------------------

* Both loops are measured with Middlebrook's double injection, a
* voltage run and a current run at the same break, combined as
* T = (Tv*Ti - 1)/(Tv + Ti + 2), with Tv = -v(y)/v(x) and
* Ti = i(y)/i(x) for currents into each side. The differential break
* sits between each summing node (y) and the ota input it feeds (x),
* so the input capacitance stays in the feedback factor. The
* common-mode break joins the ota's VCS (y) and VCTRL (x) pins, which
* the MDAC ties together.
*
* Every case is built from the bias cell, the ota and the real
* capacitor and switch cells, with the multiplexer on the outputs and
* two comparators on CMPP and CMPN, as in the converter. The switches
* are held statically. An amplify case holds P2 (CR in parallel with
* CS) and a hold case holds P1 (CR away on its refresh, CS alone
* closing the common-mode loop). That static picture leaves out the
* charge sharing between CR and CS at each phase change, the clock
* feedthrough and charge injection of the switches, slewing in the
* first cycle, and the drift of VCTRL between refreshes. It also needs
* a DC servo on VCTRL, since the node has only capacitors in both
* phases.
*
* Newton's method finds the ten-case operating point only from guesses
* close to it, and at ss_cold it lands on false points from any fixed
* guess. The deck is therefore read twice. The first reading (oppass=0)
* holds one bias cell and one ota on ideal servos, whose point is
* followed by a DC sweep of temperature from 130 C, where the search
* from zero succeeds, down to the corner's own. Its node voltages then
* become the .nodeset values of every case in the second reading
* (oppass=1), which holds the ten cases.

* ---------------- switch controls of one piece ----------------
* A piece of the set amplifies (A to the summing node and the DAC) or
* holds (A samples the output), with B in feedback in both phases.
* A piece outside the set has both plates held.
.subckt piece acmi asum aout adac ahld bcmi bsum bout bhld inset=1 amp=1
vacmi  acmi  0  {vdd*(1 - inset*amp)}
vasum  asum  0  {vdd*inset*amp}
vaout  aout  0  {vdd*inset*(1 - amp)}
vadac  adac  0  {vdd*inset*amp}
vahld  ahld  0  {vdd*(1 - inset)}
vbcmi  bcmi  0  {vdd*(1 - inset)}
vbsum  bsum  0  {vdd*inset}
vbout  bout  0  {vdd*inset}
vbhld  bhld  0  {vdd*(1 - inset)}
.ends

* ---------------- one case ----------------
* units: 16, 8, 4, 2 or 1, the set and its own bias state
* amp: 1 for amplify (P2), 0 for hold (P1)
* Every case has its own references, ladder and bias cell, because all
* ten are excited in the same AC run and must share only ideal sources.
.subckt loopcase vdd vcm_s vrefp_s vrefn_s units=16 amp=1

* references, input and bias current through their source impedances
rvcm    vcm_s    vcm    100
rvrefp  vrefp_s  vrefp  100
rvrefn  vrefn_s  vrefn  100
cpadc   vcm      0      1p
cpadp   vrefp    0      1p
cpadn   vrefn    0      1p
rinp    vcm_s    vinp   1k
rinn    vcm_s    vinn   1k
ibias   0        ibias  5u
ribias  ibias    0      10meg

* bias state, phases, DAC at VCM, multiplexer on the outputs
vbs1    bs1   0  {vdd*(units >= 8)}
vbs0    bs0   0  {vdd*(units >= 2)}
vp1     p1    0  {vdd*(1 - amp)}
vp1b    p1b   0  {vdd*amp}
vp2     p2    0  {vdd*amp}
vp2b    p2b   0  {vdd*(1 - amp)}
vdacz   dacz  0  {vdd}
vlow    low   0  0

* pieces of 8, 4, 2, 1 and 1 units, of which a set uses the last ones that add up to its units
xpiece0 acmi0 asum0 aout0 adac0 ahld0 bcmi0 bsum0 bout0 bhld0 piece inset={units >= 16} amp={amp}
xpiece1 acmi1 asum1 aout1 adac1 ahld1 bcmi1 bsum1 bout1 bhld1 piece inset={units >= 8}  amp={amp}
xpiece2 acmi2 asum2 aout2 adac2 ahld2 bcmi2 bsum2 bout2 bhld2 piece inset={units >= 4}  amp={amp}
xpiece3 acmi3 asum3 aout3 adac3 ahld3 bcmi3 bsum3 bout3 bhld3 piece inset={units >= 2}  amp={amp}
xpiece4 acmi4 asum4 aout4 adac4 ahld4 bcmi4 bsum4 bout4 bhld4 piece inset=1             amp={amp}

* ---------------- bias and amplifier ----------------
xbias   vdd 0 ibias vbp vbpc vbn vbnc vcmi bias
vmeas   vdd   vdda  0
xota    vdda 0 inp inn outp outn vcm vbp vbpc vbn vbnc bs1 bs0 p1 p1b p2 p2b vcs vctrl ota

* ---------------- capacitors and switches ----------------
xcaps
+ tap0 bap0 tan0 ban0 tbp0 bbp0 tbn0 bbn0 tap1 bap1 tan1 ban1 tbp1 bbp1 tbn1 bbn1 tap2 bap2 tan2 ban2
+ tbp2 bbp2 tbn2 bbn2 tap3 bap3 tan3 ban3 tbp3 bbp3 tbn3 bbn3 tap4 bap4 tan4 ban4 tbp4 bbp4 tbn4 bbn4
+ 0 mdac_caps
xswitches vdd 0 vinp vinn outp outn sump sumn vrefp vrefn vcm vcmi cmpp cmpn
+ tap0 bap0 tan0 ban0 tbp0 bbp0 tbn0 bbn0 tap1 bap1 tan1 ban1 tbp1 bbp1 tbn1 bbn1 tap2 bap2 tan2 ban2
+ tbp2 bbp2 tbn2 bbn2 tap3 bap3 tan3 ban3 tbp3 bbp3 tbn3 bbn3 tap4 bap4 tan4 ban4 tbp4 bbp4 tbn4 bbn4
+ low low low low low dacz
+ acmi0 asum0 aout0 adac0 ahld0 bcmi0 bsum0 bout0 bhld0 acmi1 asum1 aout1 adac1 ahld1 bcmi1 bsum1
+ bout1 bhld1 acmi2 asum2 aout2 adac2 ahld2 bcmi2 bsum2 bout2 bhld2 acmi3 asum3 aout3 adac3 ahld3
+ bcmi3 bsum3 bout3 bhld3 acmi4 asum4 aout4 adac4 ahld4 bcmi4 bsum4 bout4 bhld4
+ mdac_switches

* ---------------- comparator load, strobe low ----------------
xladder vrefp vrefn tapp tapn 0 ref_ladder
xhigh   vdd 0 cmpp cmpn tapp tapn 0 up  upb comparator
xlow    vdd 0 cmpp cmpn tapn tapp 0 dnb dn  comparator

* ---------------- estimated wire loads ----------------
* the MDAC's and the core's own estimates, since the ota is placed here directly
cwsump  sump  0  10f
cwsumn  sumn  0  10f
cwoutp  outp  0  20f
cwoutn  outn  0  20f
cwcmpp  cmpp  0  5f
cwcmpn  cmpn  0  5f
cwup    up    0  3f
cwdn    dn    0  3f

* ---------------- differential break, INN on SUMP and INP on SUMN ----------------
vdp     inn   sump  dc 0 ac 0
vdn     sumn  inp   dc 0 ac 0
idp     0     inn   dc 0 ac 0
idn     inp   0     dc 0 ac 0

* The summing nodes get their DC level through 1 TH, open above 1 Hz,
* because no switch ties them down in amplify or hold. A unit-gain
* differential servo about VCMI keeps both stages out of the rails.
ldp     sump  sdp   1e12
ldn     sumn  sdn   1e12
bdp     sdp   0     v = v(vcmi) + 0.5*(v(outp) - v(outn))
bdn     sdn   0     v = v(vcmi) - 0.5*(v(outp) - v(outn))

* ---------------- common-mode break, VCS on VCTRL ----------------
vcmfb   vctrl vcs   dc 0 ac 0
icm     0     vctrl dc 0 ac 0

* DC servo on VCTRL through 1 TH. The servo sees the full gain of both
* stages, so with 1 GH it still loaded VCTRL at 1 kHz and turned the
* low-frequency common-mode loop gain negative.
lsrv    vctrl srv   1e12
* A gain of 3 keeps Newton's search for the operating point convergent
* through both stages; a larger gain or a clamp stalls it.
bsrv    srv   0     v = v(vbn) + 3*((v(outp) + v(outn))/2 - v(vcm))

* ---------------- operating point guesses from the first reading ----------------
.nodeset v(vbp)={ns_vbp} v(vbpc)={ns_vbpc} v(vbn)={ns_vbn} v(vbnc)={ns_vbnc} v(vcmi)={ns_vcmi} v(ibias)={ns_ibias}
.nodeset v(xbias.x1)={ns_bias_x1} v(xbias.x2)={ns_bias_x2} v(xbias.x3)={ns_bias_x3} v(xbias.vr)={ns_bias_vr} v(xbias.sr)={ns_bias_sr}
.nodeset v(xota.tail)={ns_tail} v(xota.up)={ns_up} v(xota.un)={ns_up} v(xota.vtop)={ns_vtop}
.nodeset v(xota.fp)={ns_fp} v(xota.fn)={ns_fp} v(xota.xp)={ns_xp} v(xota.xn)={ns_xp}
.nodeset v(outp)={ns_outp} v(outn)={ns_outp} v(vctrl)={ns_vctrl} v(vcs)={ns_vctrl} v(srv)={ns_vctrl}
.nodeset v(sump)={ns_vcmi} v(sumn)={ns_vcmi} v(inp)={ns_vcmi} v(inn)={ns_vcmi} v(sdp)={ns_vcmi} v(sdn)={ns_vcmi}
.ends

* ---------------- first reading: one bias cell and one ota ----------------
* The amp16 bias state on the same servos, with no DC path lost, since
* the capacitor and switch cells and the comparators carry no DC current.
.subckt opcase vdd vcm_s
rvcm    vcm_s  vcm    100
ibias   0      ibias  5u
ribias  ibias  0      10meg
vhigh   high   0      {vdd}
vlow    low    0      0
xbias   vdd 0 ibias vbp vbpc vbn vbnc vcmi bias
xota    vdd 0 inp inn outp outn vcm vbp vbpc vbn vbnc high high low high high low vctrl vctrl ota
binp    inp    0      v = v(vcmi) - 0.5*(v(outp) - v(outn))
binn    inn    0      v = v(vcmi) + 0.5*(v(outp) - v(outn))
bsrv    vctrl  0      v = v(vbn) + 3*((v(outp) + v(outn))/2 - v(vcm))
btemper temper 0      v = temper
.ends

* ---------------- supply and references ----------------
vsup    vdd      0  {vdd}
vvcm    vcm_s    0  0.55
vvrefp  vrefp_s  0  0.80
vvrefn  vrefn_s  0  0.30

* ---------------- readings ----------------
.param oppass=0
.param ns_vbp=0 ns_vbpc=0 ns_vbn=0 ns_vbnc=0 ns_vcmi=0 ns_ibias=0
.param ns_bias_x1=0 ns_bias_x2=0 ns_bias_x3=0 ns_bias_vr=0 ns_bias_sr=0
.param ns_tail=0 ns_up=0 ns_vtop=0 ns_fp=0 ns_xp=0 ns_outp=0 ns_vctrl=0

.if (oppass == 0)
xop     vdd vcm_s opcase
.else
* ---------------- cases: phase and set ----------------
xamp16  vdd vcm_s vrefp_s vrefn_s loopcase units=16 amp=1
xamp8   vdd vcm_s vrefp_s vrefn_s loopcase units=8  amp=1
xamp4   vdd vcm_s vrefp_s vrefn_s loopcase units=4  amp=1
xamp2   vdd vcm_s vrefp_s vrefn_s loopcase units=2  amp=1
xamp1   vdd vcm_s vrefp_s vrefn_s loopcase units=1  amp=1
xhold16 vdd vcm_s vrefp_s vrefn_s loopcase units=16 amp=0
xhold8  vdd vcm_s vrefp_s vrefn_s loopcase units=8  amp=0
xhold4  vdd vcm_s vrefp_s vrefn_s loopcase units=4  amp=0
xhold2  vdd vcm_s vrefp_s vrefn_s loopcase units=2  amp=0
xhold1  vdd vcm_s vrefp_s vrefn_s loopcase units=1  amp=0
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set cases = ( amp16 amp8 amp4 amp2 amp1 hold16 hold8 hold4 hold2 hold1 )

* ---------------- first reading: temperature sweep ----------------
* The sweep starts at 130 C and ends on the corner's temperature, in
* steps of at most 5 K.
let corner_temp = $temp
let steps = ceil((130 - corner_temp)/5)
let step = (corner_temp - 130)/steps
let stop = corner_temp + step/10
dc temp 130 $&stop $&step
let last = length(v(xop.vbn)) - 1
if last lt 1
  echo Error: no operating point for the bias cell and the ota
  quit
end
if abs(v(xop.temper)[last] - corner_temp) gt 0.01
  echo Error: the temperature sweep stopped short of the corner
  quit
end

* ---------------- second reading with its guesses ----------------
foreach node vbp vbpc vbn vbnc vcmi ibias outp vctrl
  let value = v(xop.{$node})[last]
  alterparam ns_{$node} = $&value
end
foreach node x1 x2 x3 vr sr
  let value = v(xop.xbias.{$node})[last]
  alterparam ns_bias_{$node} = $&value
end
foreach node tail up vtop fp xp
  let value = v(xop.xota.{$node})[last]
  alterparam ns_{$node} = $&value
end
alterparam oppass = 1
reset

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

* A servo at its rail leaves the outputs off VCM, and the loop gains
* would then belong to another operating point.
let cm_error_mv = 0
foreach case $cases
  let error = abs((v(x{$case}.outp) + v(x{$case}.outn))/2 - v(x{$case}.vcm))*1e3
  if error gt cm_error_mv
    let cm_error_mv = error
  end
end
print vcmi_v ota_full_ua ota_half_ua ota_quarter_ua cm_error_mv
if cm_error_mv gt 30
  echo Error: no loop gains with the output common mode over 30 mV from VCM
  quit
end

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
  alter @v.x{$case}.vcmfb[acmag] = 1
end
ac dec 20 1k 2g
foreach case $cases
  alter @v.x{$case}.vcmfb[acmag] = 0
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
  let tv = -ac3.v(x{$case}.vcs)/ac3.v(x{$case}.vctrl)
  let k  = ac4.i(v.x{$case}.vcmfb)
  let ti = k/(1 - k)
  let t  = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop_cm_{$case}.dat t
end
.endc
.end
