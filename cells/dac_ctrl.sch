v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
T {dac_ctrl.sch : decision register and DAC level select} -400 -740 0 0 0.3 0.3 {}
T {--------------------------------------------------------} -400 -720 0 0 0.3 0.3 {}
C {iopin.sym} -380 -660 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -630 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -600 0 0 {name=p3 lab=CLK}
C {ipin.sym} -380 -570 0 0 {name=p4 lab=P2}
C {ipin.sym} -380 -540 0 0 {name=p5 lab=RSTB}
C {ipin.sym} -380 -510 0 0 {name=p6 lab=UP}
C {ipin.sym} -380 -480 0 0 {name=p7 lab=DN}
C {ipin.sym} -380 -450 0 0 {name=p8 lab=FORCE_EN}
C {ipin.sym} -380 -420 0 0 {name=p9 lab=FORCE1}
C {ipin.sym} -380 -390 0 0 {name=p10 lab=FORCE0}
C {opin.sym} -380 -360 0 0 {name=p11 lab=DECP}
C {opin.sym} -380 -330 0 0 {name=p12 lab=DECM}
C {opin.sym} -380 -300 0 0 {name=p13 lab=DACP}
C {opin.sym} -380 -270 0 0 {name=p14 lab=DACN}
C {opin.sym} -380 -240 0 0 {name=p15 lab=DACZ}
T {force select} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 100 -300 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60 -320 0 0 {name=p16 sig_type=std_logic lab=UP}
C {lab_pin.sym} 60 -280 0 0 {name=p17 sig_type=std_logic lab=FORCE1}
C {lab_pin.sym} 60 -240 0 0 {name=p18 sig_type=std_logic lab=FORCE_EN}
C {lab_pin.sym} 140 -300 0 1 {name=p19 sig_type=std_logic lab=NEXTP}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 100 -100 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60 -120 0 0 {name=p20 sig_type=std_logic lab=DN}
C {lab_pin.sym} 60 -80 0 0 {name=p21 sig_type=std_logic lab=FORCE0}
C {lab_pin.sym} 60 -40 0 0 {name=p22 sig_type=std_logic lab=FORCE_EN}
C {lab_pin.sym} 140 -100 0 1 {name=p23 sig_type=std_logic lab=NEXTM}
T {decision register} 300 -360 0 0 0.3 0.3 {}
T {Clocked on the falling edge of CLK through the inverter.} 300 -340 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 100 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 60 100 0 0 {name=p24 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 100 0 1 {name=p25 sig_type=std_logic lab=CLKB}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -300 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 310 -320 0 0 {name=p26 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 310 -300 0 0 {name=p27 sig_type=std_logic lab=NEXTP}
C {lab_pin.sym} 310 -280 0 0 {name=p28 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 490 -320 0 1 {name=p29 sig_type=std_logic lab=DECP}
C {lab_pin.sym} 490 -300 0 1 {name=p30 sig_type=std_logic lab=DECP_N}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 400 -100 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 310 -120 0 0 {name=p31 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 310 -100 0 0 {name=p32 sig_type=std_logic lab=NEXTM}
C {lab_pin.sym} 310 -80 0 0 {name=p33 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 490 -120 0 1 {name=p34 sig_type=std_logic lab=DECM}
C {lab_pin.sym} 490 -100 0 1 {name=p35 sig_type=std_logic lab=DECM_N}
T {level select in phase 2} 700 -360 0 0 0.3 0.3 {}
T {inv_4 drivers for about 60 fF of switch gates each.} 700 -340 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 800 -300 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 -340 0 0 {name=p36 sig_type=std_logic lab=P2}
C {lab_pin.sym} 740 -300 0 0 {name=p37 sig_type=std_logic lab=DECP}
C {lab_pin.sym} 740 -260 0 0 {name=p38 sig_type=std_logic lab=DECM_N}
C {lab_pin.sym} 860 -300 0 1 {name=p39 sig_type=std_logic lab=DACP_N}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 800 -100 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 -140 0 0 {name=p40 sig_type=std_logic lab=P2}
C {lab_pin.sym} 740 -100 0 0 {name=p41 sig_type=std_logic lab=DECM}
C {lab_pin.sym} 740 -60 0 0 {name=p42 sig_type=std_logic lab=DECP_N}
C {lab_pin.sym} 860 -100 0 1 {name=p43 sig_type=std_logic lab=DACN_N}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 100 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 740 80 0 0 {name=p44 sig_type=std_logic lab=DACP_N}
C {lab_pin.sym} 740 120 0 0 {name=p45 sig_type=std_logic lab=DACN_N}
C {lab_pin.sym} 860 100 0 1 {name=p46 sig_type=std_logic lab=DACZ_N}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1050 -300 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1010 -300 0 0 {name=p47 sig_type=std_logic lab=DACP_N}
C {lab_pin.sym} 1090 -300 0 1 {name=p48 sig_type=std_logic lab=DACP}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1050 -100 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1010 -100 0 0 {name=p49 sig_type=std_logic lab=DACN_N}
C {lab_pin.sym} 1090 -100 0 1 {name=p50 sig_type=std_logic lab=DACN}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1050 100 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1010 100 0 0 {name=p51 sig_type=std_logic lab=DACZ_N}
C {lab_pin.sym} 1090 100 0 1 {name=p52 sig_type=std_logic lab=DACZ}
