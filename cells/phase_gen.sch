v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------} -400 -1160 0 0 0.3 0.3 {}
T {phase_gen.sch : non-overlapping phases and comparator strobe} -400 -1140 0 0 0.3 0.3 {}
T {--------------------------------------------------------} -400 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -380 -1060 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -1030 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -1000 0 0 {name=p3 lab=CLK}
C {ipin.sym} -380 -970 0 0 {name=p4 lab=VBN}
C {ipin.sym} -380 -940 0 0 {name=p5 lab=VBNC}
C {opin.sym} -380 -910 0 0 {name=p6 lab=P1}
C {opin.sym} -380 -880 0 0 {name=p7 lab=P1B}
C {opin.sym} -380 -850 0 0 {name=p8 lab=P1E}
C {opin.sym} -380 -820 0 0 {name=p9 lab=P1EB}
C {opin.sym} -380 -790 0 0 {name=p10 lab=P2}
C {opin.sym} -380 -760 0 0 {name=p11 lab=P2B}
C {opin.sym} -380 -730 0 0 {name=p12 lab=P2E}
C {opin.sym} -380 -700 0 0 {name=p13 lab=P2EB}
C {opin.sym} -380 -670 0 0 {name=p14 lab=STROBE}
T {local bias from VBN} 0 -1100 0 0 0.3 0.3 {}
T {Copy of the bias cell's VBN reference with its cascode, 2.8 uA into a local diode.} 0 -1075 0 0 0.2 0.2 {}
T {The starved stages kick only VP, never the OTA's bias lines.} 0 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -1000 0 0 {name=MB1 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -970 0 0 {name=l1 sig_type=std_logic lab=VP}
C {lab_pin.sym} 20 -1000 0 0 {name=l2 sig_type=std_logic lab=VP}
C {lab_pin.sym} 60 -1030 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -1000 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -900 0 0 {name=MB2 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -930 0 0 {name=l5 sig_type=std_logic lab=VP}
C {lab_pin.sym} 20 -900 0 0 {name=l6 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 60 -870 0 0 {name=l7 sig_type=std_logic lab=XB}
C {lab_pin.sym} 60 -900 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -800 0 0 {name=MB3 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -830 0 0 {name=l9 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 -800 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 60 -770 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -800 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {1 um fingers in the diode and in every source, so one finger (MR1) takes a quarter} 100 -1030 0 0 0.2 0.2 {}
T {clock} 400 -1100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 460 -1000 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 420 -1000 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 500 -1000 0 1 {name=l14 sig_type=std_logic lab=CLKB}
T {phase 1} 0 -700 0 0 0.3 0.3 {}
T {P1E rises at the end of P2 and falls with CLK. P1 follows it at the end of the Y1 ramp.} 0 -675 0 0 0.2 0.2 {}
T {inv_4 pairs for about 100 fF of switch gates on every phase and complement} 0 -660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 -560 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 -580 0 0 {name=l15 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 -540 0 0 {name=l16 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 160 -560 0 1 {name=l17 sig_type=std_logic lab=P1EN}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 -560 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 -560 0 0 {name=l18 sig_type=std_logic lab=P1EN}
C {lab_pin.sym} 340 -560 0 1 {name=l19 sig_type=std_logic lab=P1E}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 460 -560 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 420 -560 0 0 {name=l20 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 500 -560 0 1 {name=l21 sig_type=std_logic lab=P1EB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -620 0 0 {name=MS1 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -590 0 0 {name=l22 sig_type=std_logic lab=Y1S}
C {lab_pin.sym} 680 -620 0 0 {name=l23 sig_type=std_logic lab=VP}
C {lab_pin.sym} 720 -650 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -620 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -540 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -510 0 0 {name=l26 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 680 -540 0 0 {name=l27 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 720 -570 0 0 {name=l28 sig_type=std_logic lab=Y1S}
C {lab_pin.sym} 720 -540 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -460 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -490 0 0 {name=l30 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 680 -460 0 0 {name=l31 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 720 -430 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -460 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 860 -500 0 0 {name=C1 model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 860 -530 0 0 {name=l34 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 860 -470 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {2.8 uA charges 18 fF to the inv_1 threshold in about 5 ns} 920 -520 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -560 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1060 -560 0 0 {name=l36 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1140 -560 0 1 {name=l37 sig_type=std_logic lab=P1D}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1260 -560 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 -560 0 0 {name=l38 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 1300 -560 0 1 {name=l39 sig_type=std_logic lab=P1B}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1420 -560 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1380 -560 0 0 {name=l40 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1460 -560 0 1 {name=l41 sig_type=std_logic lab=P1}
T {non-overlap after P1} 1600 -700 0 0 0.3 0.3 {}
T {Sensed at the driven P1, so the gap includes the drivers.} 1600 -675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -620 0 0 {name=MG1 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -590 0 0 {name=l42 sig_type=std_logic lab=Z1S}
C {lab_pin.sym} 1680 -620 0 0 {name=l43 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1720 -650 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -620 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -540 0 0 {name=MG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -510 0 0 {name=l46 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1680 -540 0 0 {name=l47 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1720 -570 0 0 {name=l48 sig_type=std_logic lab=Z1S}
C {lab_pin.sym} 1720 -540 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -460 0 0 {name=MG3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -490 0 0 {name=l50 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1680 -460 0 0 {name=l51 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1720 -430 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -460 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1860 -500 0 0 {name=C2 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -530 0 0 {name=l54 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1860 -470 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {2.8 uA charges 59 fF to the NAND threshold in about 14 ns} 1920 -520 0 0 0.2 0.2 {}
T {phase 2, the same on CLKB} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 100 -160 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 -180 0 0 {name=l56 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 40 -140 0 0 {name=l57 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 160 -160 0 1 {name=l58 sig_type=std_logic lab=P2EN}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 -160 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 -160 0 0 {name=l59 sig_type=std_logic lab=P2EN}
C {lab_pin.sym} 340 -160 0 1 {name=l60 sig_type=std_logic lab=P2E}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 460 -160 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 420 -160 0 0 {name=l61 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 500 -160 0 1 {name=l62 sig_type=std_logic lab=P2EB}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -220 0 0 {name=MS4 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l63 sig_type=std_logic lab=Y2S}
C {lab_pin.sym} 680 -220 0 0 {name=l64 sig_type=std_logic lab=VP}
C {lab_pin.sym} 720 -250 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -220 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -140 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -110 0 0 {name=l67 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 680 -140 0 0 {name=l68 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 720 -170 0 0 {name=l69 sig_type=std_logic lab=Y2S}
C {lab_pin.sym} 720 -140 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -90 0 0 {name=l71 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 680 -60 0 0 {name=l72 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 720 -30 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -60 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 860 -100 0 0 {name=C3 model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 860 -130 0 0 {name=l75 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 860 -70 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -160 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1060 -160 0 0 {name=l77 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1140 -160 0 1 {name=l78 sig_type=std_logic lab=P2D}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1260 -160 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1220 -160 0 0 {name=l79 sig_type=std_logic lab=P2D}
C {lab_pin.sym} 1300 -160 0 1 {name=l80 sig_type=std_logic lab=P2B}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1420 -160 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1380 -160 0 0 {name=l81 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1460 -160 0 1 {name=l82 sig_type=std_logic lab=P2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -220 0 0 {name=MG4 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -190 0 0 {name=l83 sig_type=std_logic lab=Z2S}
C {lab_pin.sym} 1680 -220 0 0 {name=l84 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1720 -250 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -220 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -140 0 0 {name=MG5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -110 0 0 {name=l87 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 1680 -140 0 0 {name=l88 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1720 -170 0 0 {name=l89 sig_type=std_logic lab=Z2S}
C {lab_pin.sym} 1720 -140 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -60 0 0 {name=MG6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 0 {name=l91 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 1680 -60 0 0 {name=l92 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1720 -30 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -60 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1860 -100 0 0 {name=C4 model=cap_cmim w=6.2u l=6.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -130 0 0 {name=l95 sig_type=std_logic lab=Z2}
C {lab_pin.sym} 1860 -70 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {strobe} 0 100 0 0 0.3 0.3 {}
T {0.7 uA charges 284 fF to the inv_1 threshold in about 250 ns.} 0 125 0 0 0.2 0.2 {}
T {The threshold rises with VDD at ff, where the MIM capacitance is low, so the delay stays within 8% over the corners.} 0 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=MR1 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l97 sig_type=std_logic lab=RS}
C {lab_pin.sym} 80 260 0 0 {name=l98 sig_type=std_logic lab=VP}
C {lab_pin.sym} 120 230 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 260 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 340 0 0 {name=MR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l101 sig_type=std_logic lab=R}
C {lab_pin.sym} 80 340 0 0 {name=l102 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 120 310 0 0 {name=l103 sig_type=std_logic lab=RS}
C {lab_pin.sym} 120 340 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 390 0 0 {name=l105 sig_type=std_logic lab=R}
C {lab_pin.sym} 80 420 0 0 {name=l106 sig_type=std_logic lab=P2E}
C {lab_pin.sym} 120 450 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 420 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {Reset by P2E, not CLKB, so the comparators hold their outputs until} 160 460 0 0 0.2 0.2 {}
T {after the decision register has sampled them at the fall of CLK} 160 475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 380 0 0 {name=C5 model=cap_cmim w=13.7u l=13.7u m=1 spiceprefix=X}
C {lab_pin.sym} 300 350 0 0 {name=l109 sig_type=std_logic lab=R}
C {lab_pin.sym} 300 410 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=MR4 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 0 {name=l111 sig_type=std_logic lab=R}
C {lab_pin.sym} 480 260 0 0 {name=l112 sig_type=std_logic lab=SK}
C {lab_pin.sym} 520 230 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 260 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {Keeper on SK closes a loop of four inversions, which snaps R past the threshold} 560 230 0 0 0.2 0.2 {}
T {and gives STROBE a 0.3 ns edge} 560 245 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 700 380 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660 380 0 0 {name=l115 sig_type=std_logic lab=R}
C {lab_pin.sym} 740 380 0 1 {name=l116 sig_type=std_logic lab=SN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 860 380 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 820 380 0 0 {name=l117 sig_type=std_logic lab=SN}
C {lab_pin.sym} 900 380 0 1 {name=l118 sig_type=std_logic lab=SP}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1020 380 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 980 380 0 0 {name=l119 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1060 380 0 1 {name=l120 sig_type=std_logic lab=SK}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1180 380 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1140 380 0 0 {name=l121 sig_type=std_logic lab=SK}
C {lab_pin.sym} 1220 380 0 1 {name=l122 sig_type=std_logic lab=STROBE}
