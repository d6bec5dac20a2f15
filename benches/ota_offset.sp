ota_offset bench: input offset of the OTA at full bias
* ----------------------------------------------------------------
* ota_offset.sp : OTA input offset, one mismatch sample a run
* ----------------------------------------------------------------

* ---------------- supply and bias ----------------
vsup    vdd    0      {vdd}
vvcm    vcm    0      0.55
ibias   0      ibias  5u
ribias  ibias  0      10meg
xbias   vdd 0 ibias vbp vbpc vbn vbnc vcmi bias

* ---------------- full bias, CMFB in its amplify state ----------------
vbs1    bs1    0      {vdd}
vbs0    bs0    0      {vdd}
vp1     p1     0      0
vp1b    p1b    0      {vdd}
vp2     p2     0      {vdd}
vp2b    p2b    0      0

* ---------------- amplifier ----------------
xota    vdd 0 inp inn outp outn vcm vbp vbpc vbn vbnc bs1 bs0 p1 p1b p2 p2b vcs vctrl ota
cloadp  outp   0      1p
cloadn  outn   0      1p

* The servo drives the differential input until the outputs meet, so the
* input it settles at is the offset. It works through 1 MH and 1 F, and
* the input common mode stays at VCMI.
bsrv    es     0      v = -(v(outp) - v(outn))
lsrv    es     e      1e6
csrv    e      0      1
bip     inp    0      v = v(vcmi) + v(e)/2
bin     inn    0      v = v(vcmi) - v(e)/2

* At DC the switched-capacitor CMFB sets VCTRL = VBN + (VOCM - VCM).
bcm     vctrl  0      v = v(vbn) + (v(outp) + v(outn))/2 - v(vcm)

.nodeset v(outp)=0.55 v(outn)=0.55 v(xota.xp)={vdd-0.5} v(xota.xn)={vdd-0.5}

.control
set num_threads=1
op
let found = length(v(outp))
if found = 0
  echo Error: no operating point
  quit
end
let offset_mv = (v(inp) - v(inn))*1e3
let residual_mv = (v(outp) - v(outn))*1e3
let cm_mv = ((v(outp) + v(outn))/2 - 0.55)*1e3
print offset_mv residual_mv cm_mv
.endc
.end
