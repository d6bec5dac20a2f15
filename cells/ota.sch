v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -640 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -600 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=VBP}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=VBN}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=VBNC}
C {ipin.sym} -400 -360 0 0 {name=p12 lab=BS1}
C {ipin.sym} -400 -320 0 0 {name=p13 lab=BS0}
C {ipin.sym} -400 -280 0 0 {name=p14 lab=P1}
C {ipin.sym} -400 -240 0 0 {name=p15 lab=P1B}
C {ipin.sym} -400 -200 0 0 {name=p16 lab=P2}
C {ipin.sym} -400 -160 0 0 {name=p17 lab=P2B}
C {opin.sym} -400 -120 0 0 {name=p18 lab=VCS}
C {ipin.sym} -400 -80 0 0 {name=p19 lab=VCTRL}
T {Ports} -440 -900 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -800 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -800 0 0 {name=l1 sig_type=std_logic lab=BS0}
C {lab_pin.sym} -160 -800 0 0 {name=l2 sig_type=std_logic lab=BS0B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -700 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -700 0 0 {name=l3 sig_type=std_logic lab=BS1}
C {lab_pin.sym} -160 -700 0 0 {name=l4 sig_type=std_logic lab=BS1B}
T {Bias state complements} -300 -880 0 0 0.3 0.3 {}
T {Unit cells, k=0 always on, k=1 on BS0, k=2,3 on BS1} 0 -980 0 0 0.3 0.3 {}
T {Only unit 0 top sources sit on VCTRL. Switched units use VBP, so turning a unit on cannot kick the floating CMFB node} 0 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MSP0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 0 {name=l5 sig_type=std_logic lab=SP0}
C {lab_pin.sym} -20 -800 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -830 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -800 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MT0 l=2u w=22u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -700 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -730 0 0 {name=l11 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 20 -700 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MUP0 l=2u w=11.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l13 sig_type=std_logic lab=UP}
C {lab_pin.sym} -20 -600 0 0 {name=l14 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 -630 0 0 {name=l15 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 20 -600 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MUN0 l=2u w=11.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l17 sig_type=std_logic lab=UN}
C {lab_pin.sym} -20 -500 0 0 {name=l18 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 -530 0 0 {name=l19 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 20 -500 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MBP0 l=2u w=7.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l21 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 -100 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -70 0 0 {name=l23 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 20 -100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBN0 l=2u w=7.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l25 sig_type=std_logic lab=FN}
C {lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l27 sig_type=std_logic lab=SN0}
C {lab_pin.sym} 20 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MSN0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l29 sig_type=std_logic lab=SN0}
C {lab_pin.sym} -20 100 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MSP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -770 0 0 {name=l33 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 180 -800 0 0 {name=l34 sig_type=std_logic lab=BS0B}
C {lab_pin.sym} 220 -830 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -800 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MT1 l=2u w=22u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -670 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 -700 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -730 0 0 {name=l39 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 220 -700 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MUP1 l=2u w=11.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -570 0 0 {name=l41 sig_type=std_logic lab=UP}
C {lab_pin.sym} 180 -600 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -630 0 0 {name=l43 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 220 -600 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MUN1 l=2u w=11.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 0 {name=l45 sig_type=std_logic lab=UN}
C {lab_pin.sym} 180 -500 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -530 0 0 {name=l47 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 220 -500 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MBP1 l=2u w=7.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l49 sig_type=std_logic lab=FP}
C {lab_pin.sym} 180 -100 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 -70 0 0 {name=l51 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 220 -100 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MBN1 l=2u w=7.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l53 sig_type=std_logic lab=FN}
C {lab_pin.sym} 180 0 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 30 0 0 {name=l55 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 220 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MSN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l57 sig_type=std_logic lab=SN1}
C {lab_pin.sym} 180 100 0 0 {name=l58 sig_type=std_logic lab=BS0}
C {lab_pin.sym} 220 130 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=MSP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -770 0 0 {name=l61 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 380 -800 0 0 {name=l62 sig_type=std_logic lab=BS1B}
C {lab_pin.sym} 420 -830 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -800 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MT2 l=2u w=22u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 0 {name=l65 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 -700 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -730 0 0 {name=l67 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 420 -700 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MUP2 l=2u w=11.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 0 {name=l69 sig_type=std_logic lab=UP}
C {lab_pin.sym} 380 -600 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -630 0 0 {name=l71 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 420 -600 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MUN2 l=2u w=11.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 0 {name=l73 sig_type=std_logic lab=UN}
C {lab_pin.sym} 380 -500 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -530 0 0 {name=l75 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 420 -500 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MBP2 l=2u w=7.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l77 sig_type=std_logic lab=FP}
C {lab_pin.sym} 380 -100 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 -70 0 0 {name=l79 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 420 -100 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MBN2 l=2u w=7.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l81 sig_type=std_logic lab=FN}
C {lab_pin.sym} 380 0 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 30 0 0 {name=l83 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 420 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MSN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l85 sig_type=std_logic lab=SN2}
C {lab_pin.sym} 380 100 0 0 {name=l86 sig_type=std_logic lab=BS1}
C {lab_pin.sym} 420 130 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MSP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 0 {name=l89 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 580 -800 0 0 {name=l90 sig_type=std_logic lab=BS1B}
C {lab_pin.sym} 620 -830 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -800 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MT3 l=2u w=22u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 0 {name=l93 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 -700 0 0 {name=l94 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -730 0 0 {name=l95 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 620 -700 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MUP3 l=2u w=11.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 0 {name=l97 sig_type=std_logic lab=UP}
C {lab_pin.sym} 580 -600 0 0 {name=l98 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -630 0 0 {name=l99 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 620 -600 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MUN3 l=2u w=11.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -470 0 0 {name=l101 sig_type=std_logic lab=UN}
C {lab_pin.sym} 580 -500 0 0 {name=l102 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -530 0 0 {name=l103 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 620 -500 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MBP3 l=2u w=7.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l105 sig_type=std_logic lab=FP}
C {lab_pin.sym} 580 -100 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -70 0 0 {name=l107 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 620 -100 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MBN3 l=2u w=7.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l109 sig_type=std_logic lab=FN}
C {lab_pin.sym} 580 0 0 0 {name=l110 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 30 0 0 {name=l111 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 620 0 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MSN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l113 sig_type=std_logic lab=SN3}
C {lab_pin.sym} 580 100 0 0 {name=l114 sig_type=std_logic lab=BS1}
C {lab_pin.sym} 620 130 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {Tail 3.7 uA per unit, top sources 1.9 uA per unit} 0 -600 0 0 0.3 0.3 {}
T {Folding sinks 3.7 uA per unit} 0 -40 0 0 0.3 0.3 {}
T {Input pair in its own well, L=2u for low |Vt|} 900 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=M1 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -670 0 0 {name=l117 sig_type=std_logic lab=FN}
C {lab_pin.sym} 880 -700 0 0 {name=l118 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 -730 0 0 {name=l119 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 -700 0 0 {name=l120 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=M2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -670 0 0 {name=l121 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1080 -700 0 0 {name=l122 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1120 -730 0 0 {name=l123 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1120 -700 0 0 {name=l124 sig_type=std_logic lab=TAIL}
T {Cascodes, VBPC from the bias cell, NMOS gates from the boost amplifiers (VBNC unused)} 900 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MCP1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 0 {name=l125 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 -400 0 0 {name=l126 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 920 -430 0 0 {name=l127 sig_type=std_logic lab=UP}
C {lab_pin.sym} 920 -400 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MCP2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -370 0 0 {name=l129 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1080 -400 0 0 {name=l130 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1120 -430 0 0 {name=l131 sig_type=std_logic lab=UN}
C {lab_pin.sym} 1120 -400 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MCN1 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l133 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 -200 0 0 {name=l134 sig_type=std_logic lab=GP}
C {lab_pin.sym} 920 -170 0 0 {name=l135 sig_type=std_logic lab=FP}
C {lab_pin.sym} 920 -200 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MCN2 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l137 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1080 -200 0 0 {name=l138 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1120 -170 0 0 {name=l139 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1120 -200 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {Switched-capacitor CMFB, sense caps always across the outputs} 1500 -980 0 0 0.3 0.3 {}
T {CR is charged to VCM - VBP in P1 and shares it with CS in P2, so VCTRL settles at VBP + VOCM - VCM} 1500 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -800 0 0 {name=CS1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -830 0 0 {name=l141 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1500 -770 0 0 {name=l142 sig_type=std_logic lab=VCS}
C {sg13g2_pr/cap_cmim.sym} 1700 -800 0 0 {name=CS2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -830 0 0 {name=l143 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1700 -770 0 0 {name=l144 sig_type=std_logic lab=VCS}
C {sg13g2_pr/cap_cmim.sym} 1500 -600 0 0 {name=CR1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 0 {name=l145 sig_type=std_logic lab=RTP}
C {lab_pin.sym} 1500 -570 0 0 {name=l146 sig_type=std_logic lab=RBP}
C {sg13g2_pr/cap_cmim.sym} 1700 -600 0 0 {name=CR2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -630 0 0 {name=l147 sig_type=std_logic lab=RTN}
C {lab_pin.sym} 1700 -570 0 0 {name=l148 sig_type=std_logic lab=RBN}
T {0.3u/0.13u on the CR and VCTRL side: their channel charge shifts the output common mode, about 25 mV with 1u devices} 1500 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 0 {name=l149 sig_type=std_logic lab=RTP}
C {lab_pin.sym} 1480 -300 0 0 {name=l150 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1520 -270 0 0 {name=l151 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1520 -300 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 0 {name=l153 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1480 -100 0 0 {name=l154 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1520 -130 0 0 {name=l155 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1520 -100 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MR5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l157 sig_type=std_logic lab=RTP}
C {lab_pin.sym} 1480 100 0 0 {name=l158 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 130 0 0 {name=l159 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1520 100 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MR7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l161 sig_type=std_logic lab=RTP}
C {lab_pin.sym} 1480 300 0 0 {name=l162 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1520 270 0 0 {name=l163 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1520 300 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MR9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=l165 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1480 500 0 0 {name=l166 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1520 470 0 0 {name=l167 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 1520 500 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 0 {name=l169 sig_type=std_logic lab=RTN}
C {lab_pin.sym} 1880 -300 0 0 {name=l170 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1920 -270 0 0 {name=l171 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1920 -300 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -70 0 0 {name=l173 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 1880 -100 0 0 {name=l174 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1920 -130 0 0 {name=l175 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1920 -100 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MR6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l177 sig_type=std_logic lab=RTN}
C {lab_pin.sym} 1880 100 0 0 {name=l178 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1920 130 0 0 {name=l179 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1920 100 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=MR8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 330 0 0 {name=l181 sig_type=std_logic lab=RTN}
C {lab_pin.sym} 1880 300 0 0 {name=l182 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1920 270 0 0 {name=l183 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1920 300 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=MR10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 530 0 0 {name=l185 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 1880 500 0 0 {name=l186 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1920 470 0 0 {name=l187 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 1920 500 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {Gain boost of the NMOS cascodes, the folding nodes sit at one VGS of MAP and MAN} 2400 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=MLP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -800 0 0 {name=l192 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2420 -770 0 0 {name=l193 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2420 -800 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=MAP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l195 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2380 -600 0 0 {name=l196 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2420 -570 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -600 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -800 0 0 {name=MLN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -830 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 -800 0 0 {name=l200 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 -770 0 0 {name=l201 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2620 -800 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -600 0 0 {name=MAN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 0 {name=l203 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2580 -600 0 0 {name=l204 sig_type=std_logic lab=FN}
C {lab_pin.sym} 2620 -570 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -600 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {4u/0.13u: a few mV at 11 uA} 60 -820 0 0 0.2 0.2 {}
T {22u/2u in 11u fingers like MP2, wider fingers shift Vt by 20 mV} 60 -720 0 0 0.2 0.2 {}
T {11.6u/2u: 1.9 uA at VBP, just below the sink less half the tail, so unit 0 trims the rest} 60 -620 0 0 0.2 0.2 {}
T {7.3u/2u: 3.7 uA, about 0.1 V of VDS margin at tt} 60 -120 0 0 0.2 0.2 {}
T {4u/0.13u switch} 60 80 0 0 0.2 0.2 {}
T {16u/2u: 85 uS at 7.3 uA, 32 um2 for offset, 235 fF input} 960 -720 0 0 0.2 0.2 {}
T {16u/1u: 0.14 V saturation voltage at 7.6 uA} 960 -420 0 0 0.2 0.2 {}
T {16u/2u: gm/gds near 30, boosted by MAP and MAN} 960 -220 0 0 0.2 0.2 {}
T {4u/2u: 0.8 uA from VBP} 2460 -820 0 0 0.2 0.2 {}
T {2u/2u: FP one VGS up, about 0.26 V, keeps the sinks saturated when hot} 2460 -620 0 0 0.2 0.2 {}
T {7u x 7u, 74.6 fF sense} 1560 -820 0 0 0.2 0.2 {}
T {5u x 5u, 40 fF transfer} 1560 -620 0 0 0.2 0.2 {}
