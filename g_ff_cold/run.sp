* run at ff, 1.32 V, -40 C, res bcs, cap bcs, hbt bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ff
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp -40
.param vdd=1.32
.include cells.spice
.subckt loopcase vdd vcm0 bs1 bs0 p1 p1b p2 p2b units=1
.param wu = {7u*sqrt(units)}
ib     vdd    ibias  5u
rib    vdd    ibias  10meg
xb     vdd    0 ibias vbp vbpc vbn vbnc vcmi bias
rcm    vcm0   vcm    100
vmeas  vdd    vddota 0
xota   vddota 0 inp inn outp outn vcm vbp vbpc vbn vbnc bs1 bs0 p1 p1b p2 p2b ota
xbp    outp   sump   cap_cmim w={wu} l={wu}
xap    sump   0      cap_cmim w={wu} l={wu}
cpp    sump   0      15f
xbn    outn   sumn   cap_cmim w={wu} l={wu}
xan    sumn   0      cap_cmim w={wu} l={wu}
cpn    sumn   0      15f
clp    outp   0      75f
cln    outn   0      75f
vdp    inn    sump   dc 0 ac 0
vdn    sumn   inp    dc 0 ac 0
idp    0      inn    dc 0 ac 0
idn    inp    0      dc 0 ac 0
ldp    sump   vcmi   1e9
ldn    sumn   vcmi   1e9
icm    0      xota.vctrl dc 0 ac 0
lsrv   xota.vctrl srv 1e9
bsrv   srv    0      v = max(0, min(v(vdd), v(vbp) + 10*((v(outp) + v(outn))/2 - v(vcm))))
.ends
vsup   vdd    0      {vdd}
vcm    vcm0   0      0.55
vp1    p1     0      0
vp1b   p1b    0      {vdd}
vp2    p2     0      {vdd}
vp2b   p2b    0      0
vhi    hi     0      {vdd}
vlo    lo     0      0
x16    vdd vcm0 hi hi p1 p1b p2 p2b loopcase units=16
x8     vdd vcm0 hi hi p1 p1b p2 p2b loopcase units=8
x4     vdd vcm0 lo hi p1 p1b p2 p2b loopcase units=4
x2     vdd vcm0 lo hi p1 p1b p2 p2b loopcase units=2
x1     vdd vcm0 lo lo p1 p1b p2 p2b loopcase units=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcmi_v        = v(x16.vcmi)
let ota_full_ua   = i(v.x16.vmeas)*1e6
let ota_half_ua   = i(v.x4.vmeas)*1e6
let ota_quarter_ua = i(v.x1.vmeas)*1e6
let vctrl_vbp_mv  = (v(x16.xota.vctrl) - v(x16.vbp))*1e3
print v(x16.outp) v(x16.outn) v(x1.outp) v(x1.outn) v(x16.inn) v(x16.xota.vctrl) v(x16.vbp)
print vcmi_v ota_full_ua ota_half_ua ota_quarter_ua vctrl_vbp_mv
foreach case 16 8 4 2 1
alter @v.x{$case}.vdp[acmag] = 1
alter @v.x{$case}.vdn[acmag] = 1
end
ac dec 20 1k 2g
foreach case 16 8 4 2 1
alter @v.x{$case}.vdp[acmag] = 0
alter @v.x{$case}.vdn[acmag] = 0
alter @i.x{$case}.idp[acmag] = 1
alter @i.x{$case}.idn[acmag] = 1
end
ac dec 20 1k 2g
foreach case 16 8 4 2 1
alter @i.x{$case}.idp[acmag] = 0
alter @i.x{$case}.idn[acmag] = 0
alter @v.x{$case}.xota.vcmfb[acmag] = 1
end
ac dec 20 1k 2g
foreach case 16 8 4 2 1
alter @v.x{$case}.xota.vcmfb[acmag] = 0
alter @i.x{$case}.icm[acmag] = 1
end
ac dec 20 1k 2g
foreach case 16 8 4 2 1
let tv = -ac1.v(x{$case}.sump)/ac1.v(x{$case}.inn)
let k  = ac2.i(v.x{$case}.vdp)
let ti = k/(1 - k)
let t  = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_diff_set{$case}.dat t
let vout = ac1.v(x{$case}.outp)/ac1.v(x{$case}.inn)
wrdata gain_set{$case}.dat vout
let tv = -ac3.v(x{$case}.xota.vcs)/ac3.v(x{$case}.xota.vctrl)
let k  = ac4.i(v.x{$case}.xota.vcmfb)
let ti = k/(1 - k)
let t  = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_cm_set{$case}.dat t
end
.endc
.param vdd=1.32
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
