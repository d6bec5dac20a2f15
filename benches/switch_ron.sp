switch_ron bench: on-resistance of the MDAC top-plate switches
* ----------------------------------------------------------------
* switch_ron.sp : on-resistance of the MDAC top-plate switches
* ----------------------------------------------------------------
* One mdac_switches copy per gate type, every terminal on cm except
* the tested one, which sits 1 mV above it. The plate-side figures are
* scaled to the 16-unit set (sin counts both capacitors, the VCM paths
* both sides). ORST and the mux are printed as drawn.
* ----------------------------------------------------------------



* ---------------------------------------------------------------- sources
vsup  vdd 0  {vdd}
vcm   cm  0  0.55
v1    t1  cm 1m
v2    t2  cm 1m
v3    t3  cm 1m
v4    t4  cm 1m
v5    t5  cm 1m
v6    t6  cm 1m
v7    t7  cm 1m
v8    t8  cm 1m
v9    t9  cm pwl(0 0 2n 0 12n 0.1)

* ---------------------------------------------------------------- switch copies
* sin
x1 vdd 0 t1 cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mdac_switches
* aout
x2 vdd 0 cm cm t2 cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm 0 0 vdd 0 0 0 0 0 vdd 0 0 0 0 0 0 0
+ 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 mdac_switches
* adac
x3 vdd 0 cm cm cm cm cm cm cm cm t3 cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm 0 0 0 0 0 vdd 0 0 0 vdd 0 0 0 0 0 0
+ 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 mdac_switches
* ahld
x4 vdd 0 cm cm cm cm cm cm cm cm t4 cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0
+ 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 mdac_switches
* bout
x5 vdd 0 cm cm t5 cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm 0 0 vdd 0 0 0 0 0 0 0 0 0 0 vdd 0 0
+ 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 mdac_switches
* bhld
x6 vdd 0 cm cm cm cm cm cm cm cm t6 cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0
+ 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd mdac_switches
* orst
x7 vdd 0 cm cm t7 cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mdac_switches
* mux
x8 vdd 0 t8 cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mdac_switches
* off
x9 vdd 0 cm cm t9 cm cm cm cm cm cm cm cmp9 cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm
+ cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm cm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mdac_switches

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- figures
.control
dc vcm 0.27 0.83 0.005
let r_sin  = 2e-3 / abs(i(v1))
let r_aout = 1e-3 / abs(i(v2))
let r_adac = 2e-3 / abs(i(v3))
let r_ahld = 2e-3 / abs(i(v4))
let r_bout = 1e-3 / abs(i(v5))
let r_bhld = 2e-3 / abs(i(v6))
let r_orst = 1e-3 / abs(i(v7))
let r_mux  = 1e-3 / abs(i(v8))
let sin_kohm  = vecmax(r_sin)  / 1e3
let aout_kohm = vecmax(r_aout) / 1e3
let adac_kohm = vecmax(r_adac) / 1e3
let ahld_kohm = vecmax(r_ahld) / 1e3
let bout_kohm = vecmax(r_bout) / 1e3
let bhld_kohm = vecmax(r_bhld) / 1e3
let orst_kohm = vecmax(r_orst) / 1e3
let mux_kohm  = vecmax(r_mux)  / 1e3
let worst = vecmax(r_sin)
foreach r r_aout r_adac r_ahld r_bout r_bhld
  if vecmax($r) > worst
    let worst = vecmax($r)
  end
end
let ron_max_kohm = worst / 1e3
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_sin_kohm = $&sin_kohm"
echo "ron_aout_kohm = $&aout_kohm"
echo "ron_adac_kohm = $&adac_kohm"
echo "ron_ahld_kohm = $&ahld_kohm"
echo "ron_bout_kohm = $&bout_kohm"
echo "ron_bhld_kohm = $&bhld_kohm"
echo "ron_orst_kohm = $&orst_kohm"
echo "ron_mux_kohm = $&mux_kohm"

* OUTP load with every switch open and the mux on OUTP, CMPP left open
tran 0.1n 14n
meas tran q_out integ i(v9) from=2n to=12n
let cout_ff = abs(q_out) / 0.1 * 1e15
echo "cout_ff = $&cout_ff"
.endc

.end
