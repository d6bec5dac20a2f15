comparator bench: two threshold comparators on the reference ladder
* ----------------------------------------------------------------
* comparator.sp : threshold comparators on the ladder taps
* ----------------------------------------------------------------

* ---------------- supply and references ----------------
vsup     vdd    0      {vdd}
vrefp_s  refp_s 0      0.80
vrefn_s  refn_s 0      0.30
rrefp    refp_s vrefp  100
rrefn    refn_s vrefn  100

* ---------------- input, VCM +/- Vin/2 ----------------
* +126 mV, +124 mV, -126 mV, -124 mV, changed while the strobe is low
vinp_s   inp_s  0      pwl(0 0.613 250n 0.613 251n 0.612 450n 0.612 451n 0.487 650n 0.487 651n 0.488)
vinn_s   inn_s  0      pwl(0 0.487 250n 0.487 251n 0.488 450n 0.488 451n 0.613 650n 0.613 651n 0.612)
rinp     inp_s  inp    1k
rinn     inn_s  inn    1k
cinp     inp    0      2p
cinn     inn    0      2p

* ---------------- strobe ----------------
vclk     clk    0      pulse(0 {vdd} 100n 0.1n 0.1n 100n 200n)

* ---------------- ladder and comparators ----------------
xladder  vrefp vrefn tapp tapn 0                      ref_ladder
xup      vdd 0 inp inn tapp tapn clk up_p up_n       comparator
xdn      vdd 0 inp inn tapn tapp clk dn_p dn_n       comparator

* flip-flop input loads
cup_p    up_p   0      5f
cup_n    up_n   0      5f
cdn_p    dn_p   0      5f
cdn_n    dn_n   0      5f

.option method=gear reltol=1e-4
.tran 0.05n 800n

.control
run
let clkn  = v(clk)/v(vdd)
let upp_n = v(up_p)/v(vdd)
let dnn_n = v(dn_n)/v(vdd)

* strobe 1, +126 mV: the slow side of the +Vref/4 comparator
let t_strobe = -1
let t_up = -1
meas tran t_strobe when clkn=0.5 rise=1
meas tran t_up when upp_n=0.5 rise=1
let decide_ns = (t_up - t_strobe)*1e9
if t_up < 0
  let decide_ns = -1
end
echo "decide_ns = $&decide_ns"

* strobe 3, -126 mV: the slow side of the -Vref/4 comparator
let t_strobe3 = -1
let t_dn = -1
meas tran t_strobe3 when clkn=0.5 rise=3
meas tran t_dn when dnn_n=0.5 rise=1
let decide_dn_ns = (t_dn - t_strobe3)*1e9
if t_dn < 0
  let decide_dn_ns = -1
end
echo "decide_dn_ns = $&decide_dn_ns"

* outputs 60 ns after each strobe
meas tran s1p find v(up_p) at=160n
meas tran s1n find v(up_n) at=160n
meas tran s2p find v(up_p) at=360n
meas tran s2n find v(up_n) at=360n
meas tran s3p find v(dn_p) at=560n
meas tran s3n find v(dn_n) at=560n
meas tran s4p find v(dn_p) at=760n
meas tran s4n find v(dn_n) at=760n
let hv = v(vdd)[0]/2
let up_at_plus1mv   = (s1p gt hv) & (s1n lt hv)
let up_at_minus1mv  = (s2n gt hv) & (s2p lt hv)
let dn_at_minus1mv  = (s3n gt hv) & (s3p lt hv)
let dn_at_plus1mv   = (s4p gt hv) & (s4n lt hv)
echo "up_at_plus1mv = $&up_at_plus1mv"
echo "up_at_minus1mv = $&up_at_minus1mv"
echo "dn_at_minus1mv = $&dn_at_minus1mv"
echo "dn_at_plus1mv = $&dn_at_plus1mv"

* outputs in reset and tap disturbance by kickback
meas tran reset_max max v(up_p) from=205n to=295n
let reset_out_v = reset_max
echo "reset_out_v = $&reset_out_v"
meas tran tapp_max max v(tapp) from=90n to=800n
meas tran tapp_min min v(tapp) from=90n to=800n
let tapp_kick_mv = (tapp_max - tapp_min)*1e3
echo "tapp_kick_mv = $&tapp_kick_mv"
meas tran tapp_avg avg v(tapp) from=50n to=95n
meas tran tapn_avg avg v(tapn) from=50n to=95n
echo "tapp_v = $&tapp_avg"
echo "tapn_v = $&tapn_avg"
meas tran isup avg i(vsup) from=0 to=800n
let supply_ua = -isup*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
