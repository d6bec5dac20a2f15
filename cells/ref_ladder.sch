v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
T {ref_ladder.sch : threshold taps for the two comparators} -400 -740 0 0 0.3 0.3 {}
T {--------------------------------------------------------} -400 -720 0 0 0.3 0.3 {}
C {iopin.sym} -380 -660 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -380 -630 0 0 {name=p2 lab=VREFN}
C {opin.sym} -380 -600 0 0 {name=p3 lab=TAPP}
C {opin.sym} -380 -570 0 0 {name=p4 lab=TAPN}
C {iopin.sym} -380 -540 0 0 {name=p5 lab=VSS}
T {3:2:3 unit ladder} 0 -560 0 0 0.3 0.3 {}
T {Eight equal 25 kohm units, 200 kohm in all.} 0 -540 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -440 0 0 {name=R1 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -470 0 1 {name=p6 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 100 -410 0 1 {name=p7 sig_type=std_logic lab=N1}
C {sg13g2_pr/rppd.sym} 100 -340 0 0 {name=R2 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -370 0 1 {name=p8 sig_type=std_logic lab=N1}
C {lab_pin.sym} 100 -310 0 1 {name=p9 sig_type=std_logic lab=N2}
C {sg13g2_pr/rppd.sym} 100 -240 0 0 {name=R3 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -270 0 1 {name=p10 sig_type=std_logic lab=N2}
C {lab_pin.sym} 100 -210 0 1 {name=p11 sig_type=std_logic lab=TAPP}
C {sg13g2_pr/rppd.sym} 100 -140 0 0 {name=R4 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -170 0 1 {name=p12 sig_type=std_logic lab=TAPP}
C {lab_pin.sym} 100 -110 0 1 {name=p13 sig_type=std_logic lab=N3}
C {sg13g2_pr/rppd.sym} 100 -40 0 0 {name=R5 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -70 0 1 {name=p14 sig_type=std_logic lab=N3}
C {lab_pin.sym} 100 -10 0 1 {name=p15 sig_type=std_logic lab=TAPN}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=R6 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 30 0 1 {name=p16 sig_type=std_logic lab=TAPN}
C {lab_pin.sym} 100 90 0 1 {name=p17 sig_type=std_logic lab=N4}
C {sg13g2_pr/rppd.sym} 100 160 0 0 {name=R7 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 130 0 1 {name=p18 sig_type=std_logic lab=N4}
C {lab_pin.sym} 100 190 0 1 {name=p19 sig_type=std_logic lab=N5}
C {sg13g2_pr/rppd.sym} 100 260 0 0 {name=R8 w=0.5e-6 l=48e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 230 0 1 {name=p20 sig_type=std_logic lab=N5}
C {lab_pin.sym} 100 290 0 1 {name=p21 sig_type=std_logic lab=VREFN}
T {tap decoupling} 400 -200 0 0 0.3 0.3 {}
T {About 2 pF per tap, equal to the input node load, so} 400 -180 0 0 0.25 0.25 {}
T {kickback moves signal and threshold alike (8 mV step).} 400 -165 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=p22 sig_type=std_logic lab=TAPP}
C {lab_pin.sym} 500 -70 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=p24 sig_type=std_logic lab=TAPN}
C {lab_pin.sym} 700 -70 0 1 {name=p25 sig_type=std_logic lab=VSS}
