v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -680 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 -640 0 0 {name=p5 lab=VBPC}
C {opin.sym} -400 -600 0 0 {name=p6 lab=VBN}
C {opin.sym} -400 -560 0 0 {name=p7 lab=VBNC}
C {opin.sym} -400 -520 0 0 {name=p8 lab=VCMI}
T {Ports} -440 -900 0 0 0.3 0.3 {}
T {Input diode, two 2.5 uA units} 0 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -770 0 0 {name=l3 sig_type=std_logic lab=SI}
C {lab_pin.sym} 20 -800 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 -700 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -670 0 0 {name=l7 sig_type=std_logic lab=SI}
C {lab_pin.sym} 20 -700 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l9 sig_type=std_logic lab=SI}
C {lab_pin.sym} -20 -600 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -570 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -600 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {VBP reference, 2.5 uA} 300 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -800 0 0 {name=MN4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -800 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 -770 0 0 {name=l15 sig_type=std_logic lab=SA}
C {lab_pin.sym} 320 -800 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -700 0 0 {name=MN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -730 0 0 {name=l17 sig_type=std_logic lab=SA}
C {lab_pin.sym} 280 -700 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -670 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -700 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 0 {name=l21 sig_type=std_logic lab=S1}
C {lab_pin.sym} 280 -500 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -530 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -500 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP2 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 0 {name=l25 sig_type=std_logic lab=X1}
C {lab_pin.sym} 280 -400 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -430 0 0 {name=l27 sig_type=std_logic lab=S1}
C {lab_pin.sym} 320 -400 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP3 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -300 0 0 {name=l30 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 320 -330 0 0 {name=l31 sig_type=std_logic lab=X1}
C {lab_pin.sym} 320 -300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {VBN reference, 2.5 uA} 600 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 0 {name=l33 sig_type=std_logic lab=S2}
C {lab_pin.sym} 580 -800 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -830 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -800 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MP5 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 0 {name=l37 sig_type=std_logic lab=X2}
C {lab_pin.sym} 580 -700 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -730 0 0 {name=l39 sig_type=std_logic lab=S2}
C {lab_pin.sym} 620 -700 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MP6 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 -600 0 0 {name=l42 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 620 -630 0 0 {name=l43 sig_type=std_logic lab=X2}
C {lab_pin.sym} 620 -600 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MN6 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 -400 0 0 {name=l46 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 620 -370 0 0 {name=l47 sig_type=std_logic lab=X3}
C {lab_pin.sym} 620 -400 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MN7 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l49 sig_type=std_logic lab=X3}
C {lab_pin.sym} 580 -300 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -270 0 0 {name=l51 sig_type=std_logic lab=S3}
C {lab_pin.sym} 620 -300 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MN8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l53 sig_type=std_logic lab=S3}
C {lab_pin.sym} 580 -200 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -170 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {VBNC, weak diode at 1.5 uA, for the VBN cascode} 900 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=MP7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -770 0 0 {name=l57 sig_type=std_logic lab=S4}
C {lab_pin.sym} 880 -800 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -830 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -800 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=MP8 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -670 0 0 {name=l61 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 880 -700 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -730 0 0 {name=l63 sig_type=std_logic lab=S4}
C {lab_pin.sym} 920 -700 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=MN9 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l65 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 880 -500 0 0 {name=l66 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 920 -470 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -500 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {VBPC, replica of the output cascode below 0.23 V of IR drop} 1200 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MP9 l=1u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -770 0 0 {name=l69 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1180 -800 0 0 {name=l70 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1220 -830 0 0 {name=l71 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1220 -800 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MN10 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l73 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1180 -600 0 0 {name=l74 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 -570 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {VCMI: a replica of the input pair below VDD} 1500 -980 0 0 0.3 0.3 {}
T {VCMI = VDD - VSG(pair) - 0.3 V, so the tail keeps its headroom at every corner} 1500 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1500 -800 0 0 {name=RR w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -830 0 0 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -770 0 0 {name=l302 sig_type=std_logic lab=SR}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -650 0 0 {name=MR1 l=2u w=30u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -620 0 0 {name=l303 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1520 -680 0 0 {name=l304 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1480 -650 0 0 {name=l305 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1520 -650 0 0 {name=l306 sig_type=std_logic lab=SR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -500 0 0 {name=MR2 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -530 0 0 {name=l307 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1520 -470 0 0 {name=l308 sig_type=std_logic lab=SR2}
C {lab_pin.sym} 1480 -500 0 0 {name=l309 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1520 -500 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MR3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l311 sig_type=std_logic lab=SR2}
C {lab_pin.sym} 1520 -370 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -400 0 0 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -400 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {rhigh 0.5u x 34u, about 100 kOhm: 0.3 V at 2.5 uA} 1560 -830 0 0 0.2 0.2 {}
T {30u/2u at 2.5 uA: the pair runs 1.35 times this density at tt (24u/2u at 2.7 uA a side), about 10 mV more VSG} 1560 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=CD1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -430 0 0 {name=l93 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 1800 -370 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {Decoupling} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CD2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l96 sig_type=std_logic lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CD3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l97 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 200 30 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1400 -800 0 0 {name=R1 w=0.5e-6 l=15e-6 model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1400 -830 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -770 0 0 {name=l100 sig_type=std_logic lab=VR}
T {16u/2u in 8u fingers, 2.5 uA: the OTA tail units (7.6u/2u, 1.3 uA at tt) mirror this} 360 -420 0 0 0.2 0.2 {}
T {6u/1u: density of the OTA output cascode} 360 -320 0 0 0.2 0.2 {}
T {6u/2u: 2.5 uA; an OTA sink unit (4.2u/2u) carries 1.7 uA at this density} 660 -320 0 0 0.2 0.2 {}
T {3u/1u: at the triode edge, so X3 follows the folding node} 660 -420 0 0 0.2 0.2 {}
T {2.6u/1u: density of MCP1 at full bias} 1260 -820 0 0 0.2 0.2 {}
T {rhigh 0.5u x 15u, 4 segments, 180 kOhm: 0.23 V VSD for the top sources} 1460 -850 0 0 0.2 0.2 {}
