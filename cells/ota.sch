v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -440 -900 0 0 0.3 0.3 {}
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
T {Bias state complements} -300 -880 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -800 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -800 0 0 {name=l1 sig_type=std_logic lab=BS0}
C {lab_pin.sym} -160 -800 0 0 {name=l2 sig_type=std_logic lab=BS0B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -700 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 -700 0 0 {name=l3 sig_type=std_logic lab=BS1}
C {lab_pin.sym} -160 -700 0 0 {name=l4 sig_type=std_logic lab=BS1B}
T {Units: the first stage always runs all four, the second stage runs 0 always, 1 on BS0, 2 and 3 on BS1} 0 -1300 0 0 0.3 0.3 {}
T {The first stage keeps its gm, so the Miller loop keeps its bandwidth while the load shrinks with the set} 0 -1270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MT0 l=2u w=7.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -970 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -1030 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -1000 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -1000 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=MUP0 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -870 0 0 {name=l9 sig_type=std_logic lab=UP}
C {lab_pin.sym} 20 -930 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -900 0 0 {name=l11 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 20 -900 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MUN0 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 0 {name=l13 sig_type=std_logic lab=UN}
C {lab_pin.sym} 20 -830 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -800 0 0 {name=l15 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 20 -800 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MD0 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -670 0 0 {name=l17 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 20 -730 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -700 0 0 {name=l19 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 20 -700 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MC0 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l21 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 20 -470 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -500 0 0 {name=l23 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 -500 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MBP0 l=2u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l25 sig_type=std_logic lab=FP}
C {lab_pin.sym} 20 -370 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -400 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MBN0 l=2u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l29 sig_type=std_logic lab=FN}
C {lab_pin.sym} 20 -270 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -300 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MSQ0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l33 sig_type=std_logic lab=SQ0}
C {lab_pin.sym} 20 -130 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MOP0 l=0.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l37 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 -30 0 0 {name=l38 sig_type=std_logic lab=SQ0}
C {lab_pin.sym} -20 0 0 0 {name=l39 sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MON0 l=0.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 70 0 0 {name=l42 sig_type=std_logic lab=SQ0}
C {lab_pin.sym} -20 100 0 0 {name=l43 sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 100 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MLP0 l=2u w=11.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 330 0 0 {name=l46 sig_type=std_logic lab=SO0}
C {lab_pin.sym} -20 300 0 0 {name=l47 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MLN0 l=2u w=11.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 20 430 0 0 {name=l50 sig_type=std_logic lab=SO0}
C {lab_pin.sym} -20 400 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MSO0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l53 sig_type=std_logic lab=SO0}
C {lab_pin.sym} 20 530 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1000 0 0 {name=MT1 l=2u w=7.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -970 0 0 {name=l57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 -1030 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -1000 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 320 -1000 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=MUP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -870 0 0 {name=l61 sig_type=std_logic lab=UP}
C {lab_pin.sym} 320 -930 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -900 0 0 {name=l63 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 320 -900 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MUN1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -770 0 0 {name=l65 sig_type=std_logic lab=UN}
C {lab_pin.sym} 320 -830 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -800 0 0 {name=l67 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 320 -800 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=MD1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -670 0 0 {name=l69 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 320 -730 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -700 0 0 {name=l71 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 320 -700 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=MC1 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l73 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 320 -470 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -500 0 0 {name=l75 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 320 -500 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MBP1 l=2u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l77 sig_type=std_logic lab=FP}
C {lab_pin.sym} 320 -370 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -400 0 0 {name=l79 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 -400 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MBN1 l=2u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l81 sig_type=std_logic lab=FN}
C {lab_pin.sym} 320 -270 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -300 0 0 {name=l83 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 -300 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MSQ1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l85 sig_type=std_logic lab=SQ1}
C {lab_pin.sym} 320 -130 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l87 sig_type=std_logic lab=BS0B}
C {lab_pin.sym} 320 -100 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MOP1 l=0.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 -30 0 0 {name=l90 sig_type=std_logic lab=SQ1}
C {lab_pin.sym} 280 0 0 0 {name=l91 sig_type=std_logic lab=XN}
C {lab_pin.sym} 320 0 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MON1 l=0.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l93 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 70 0 0 {name=l94 sig_type=std_logic lab=SQ1}
C {lab_pin.sym} 280 100 0 0 {name=l95 sig_type=std_logic lab=XP}
C {lab_pin.sym} 320 100 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MLP1 l=2u w=11.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l97 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 330 0 0 {name=l98 sig_type=std_logic lab=SO1}
C {lab_pin.sym} 280 300 0 0 {name=l99 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 300 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MLN1 l=2u w=11.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l101 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 430 0 0 {name=l102 sig_type=std_logic lab=SO1}
C {lab_pin.sym} 280 400 0 0 {name=l103 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 400 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MSO1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l105 sig_type=std_logic lab=SO1}
C {lab_pin.sym} 320 530 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 500 0 0 {name=l107 sig_type=std_logic lab=BS0}
C {lab_pin.sym} 320 500 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1000 0 0 {name=MT2 l=2u w=7.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -970 0 0 {name=l109 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 -1030 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -1000 0 0 {name=l111 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 -1000 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=MUP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -870 0 0 {name=l113 sig_type=std_logic lab=UP}
C {lab_pin.sym} 620 -930 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -900 0 0 {name=l115 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 620 -900 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MUN2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 0 {name=l117 sig_type=std_logic lab=UN}
C {lab_pin.sym} 620 -830 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -800 0 0 {name=l119 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 620 -800 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MD2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -670 0 0 {name=l121 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 620 -730 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -700 0 0 {name=l123 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 620 -700 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=MC2 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l125 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 620 -470 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -500 0 0 {name=l127 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 620 -500 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=MBP2 l=2u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l129 sig_type=std_logic lab=FP}
C {lab_pin.sym} 620 -370 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -400 0 0 {name=l131 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -400 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MBN2 l=2u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l133 sig_type=std_logic lab=FN}
C {lab_pin.sym} 620 -270 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -300 0 0 {name=l135 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 -300 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MSQ2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l137 sig_type=std_logic lab=SQ2}
C {lab_pin.sym} 620 -130 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l139 sig_type=std_logic lab=BS1B}
C {lab_pin.sym} 620 -100 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MOP2 l=0.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l141 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 -30 0 0 {name=l142 sig_type=std_logic lab=SQ2}
C {lab_pin.sym} 580 0 0 0 {name=l143 sig_type=std_logic lab=XN}
C {lab_pin.sym} 620 0 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MON2 l=0.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l145 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 70 0 0 {name=l146 sig_type=std_logic lab=SQ2}
C {lab_pin.sym} 580 100 0 0 {name=l147 sig_type=std_logic lab=XP}
C {lab_pin.sym} 620 100 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MLP2 l=2u w=11.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l149 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 620 330 0 0 {name=l150 sig_type=std_logic lab=SO2}
C {lab_pin.sym} 580 300 0 0 {name=l151 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 300 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MLN2 l=2u w=11.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l153 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 430 0 0 {name=l154 sig_type=std_logic lab=SO2}
C {lab_pin.sym} 580 400 0 0 {name=l155 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 400 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MSO2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l157 sig_type=std_logic lab=SO2}
C {lab_pin.sym} 620 530 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l159 sig_type=std_logic lab=BS1}
C {lab_pin.sym} 620 500 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1000 0 0 {name=MT3 l=2u w=7.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -970 0 0 {name=l161 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 -1030 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -1000 0 0 {name=l163 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -1000 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=MUP3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -870 0 0 {name=l165 sig_type=std_logic lab=UP}
C {lab_pin.sym} 920 -930 0 0 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -900 0 0 {name=l167 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 920 -900 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=MUN3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -770 0 0 {name=l169 sig_type=std_logic lab=UN}
C {lab_pin.sym} 920 -830 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -800 0 0 {name=l171 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 920 -800 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=MD3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -670 0 0 {name=l173 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 920 -730 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -700 0 0 {name=l175 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 920 -700 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=MC3 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {name=l177 sig_type=std_logic lab=VTOP}
C {lab_pin.sym} 920 -470 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -500 0 0 {name=l179 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 920 -500 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MBP3 l=2u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l181 sig_type=std_logic lab=FP}
C {lab_pin.sym} 920 -370 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -400 0 0 {name=l183 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 -400 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MBN3 l=2u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l185 sig_type=std_logic lab=FN}
C {lab_pin.sym} 920 -270 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -300 0 0 {name=l187 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 -300 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MSQ3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 0 {name=l189 sig_type=std_logic lab=SQ3}
C {lab_pin.sym} 920 -130 0 0 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l191 sig_type=std_logic lab=BS1B}
C {lab_pin.sym} 920 -100 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MOP3 l=0.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l193 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 -30 0 0 {name=l194 sig_type=std_logic lab=SQ3}
C {lab_pin.sym} 880 0 0 0 {name=l195 sig_type=std_logic lab=XN}
C {lab_pin.sym} 920 0 0 0 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MON3 l=0.5u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l197 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 70 0 0 {name=l198 sig_type=std_logic lab=SQ3}
C {lab_pin.sym} 880 100 0 0 {name=l199 sig_type=std_logic lab=XP}
C {lab_pin.sym} 920 100 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MLP3 l=2u w=11.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l201 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 330 0 0 {name=l202 sig_type=std_logic lab=SO3}
C {lab_pin.sym} 880 300 0 0 {name=l203 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 300 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MLN3 l=2u w=11.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l205 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 430 0 0 {name=l206 sig_type=std_logic lab=SO3}
C {lab_pin.sym} 880 400 0 0 {name=l207 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 400 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MSO3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l209 sig_type=std_logic lab=SO3}
C {lab_pin.sym} 920 530 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 500 0 0 {name=l211 sig_type=std_logic lab=BS1}
C {lab_pin.sym} 920 500 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {7.6u/2u: 1.3 uA at tt, 5.4 uA for the pair; widened from 5.6u for first-cycle settling at ss_hot with the extracted OTA} 60 -1020 0 0 0.2 0.2 {}
T {4u/2u: 1.0 uA at tt, mirrors MD} 60 -920 0 0 0.2 0.2 {}
T {MD carries the MC current, so VTOP sets the top sources from VCTRL} 60 -720 0 0 0.2 0.2 {}
T {2.6u/2u: sets the static output common mode near VCM, centring the extracted MDAC's phase-to-phase spread between ss_hot and ff_cold} 60 -520 0 0 0.2 0.2 {}
T {4.2u/2u at the VBN density: 1.7 uA at tt, a quarter of the pair's side current plus the cascode branch} 60 -420 0 0 0.2 0.2 {}
T {4u/0.13u switches: 8 mV at the 16 uA of a unit at tt} 60 -120 0 0 0.2 0.2 {}
T {15u/0.5u second stage, weak inversion for gm, so X sits one VSG below VDD at every corner} 60 -20 0 0 0.2 0.2 {}
T {11.3u/2u: 7.8 uA at tt, second-stage load at the VBN density, widened with the tail to hold the phase margin} 60 280 0 0 0.2 0.2 {}
T {Input pair in its own well, folded cascode} 1300 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1100 0 0 {name=M1 l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1070 0 0 {name=l213 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1320 -1130 0 0 {name=l214 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1280 -1100 0 0 {name=l215 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1320 -1100 0 0 {name=l216 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -1100 0 0 {name=M2 l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -1070 0 0 {name=l217 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1520 -1130 0 0 {name=l218 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1480 -1100 0 0 {name=l219 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1520 -1100 0 0 {name=l220 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -900 0 0 {name=MCPP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -870 0 0 {name=l221 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1320 -930 0 0 {name=l222 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1280 -900 0 0 {name=l223 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1320 -900 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -900 0 0 {name=MCPN l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -870 0 0 {name=l225 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1520 -930 0 0 {name=l226 sig_type=std_logic lab=UN}
C {lab_pin.sym} 1480 -900 0 0 {name=l227 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1520 -900 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -700 0 0 {name=MCNP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 0 {name=l229 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1320 -670 0 0 {name=l230 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1280 -700 0 0 {name=l231 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1320 -700 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=MCNN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 0 {name=l233 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1520 -670 0 0 {name=l234 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1480 -700 0 0 {name=l235 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1520 -700 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {24u/2u: 48 um2 for 0.45 mV of pair offset sigma} 1360 -1140 0 0 0.2 0.2 {}
T {Miller compensation, bottom plate on the output} 1300 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -400 0 0 {name=CCP model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 0 {name=l237 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1300 -370 0 0 {name=l238 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 0 0 {name=CCN model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 0 {name=l239 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1500 -370 0 0 {name=l240 sig_type=std_logic lab=OUTN}
T {Switched-capacitor CMFB} 1900 -1300 0 0 0.3 0.3 {}
T {CR holds VCM - VBN from P1 and shares it with CS in P2, so VCTRL settles at VBN + VOCM - VCM} 1900 -1270 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -1100 0 0 {name=CS1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -1130 0 0 {name=l241 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 1900 -1070 0 0 {name=l242 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 2100 -1100 0 0 {name=CS2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -1130 0 0 {name=l243 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 2100 -1070 0 0 {name=l244 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1900 -950 0 0 {name=CR1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -980 0 0 {name=l245 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1900 -920 0 0 {name=l246 sig_type=std_logic lab=RTP}
C {sg13g2_pr/cap_cmim.sym} 2100 -950 0 0 {name=CR2 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -980 0 0 {name=l247 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2100 -920 0 0 {name=l248 sig_type=std_logic lab=RTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -800 0 0 {name=MR1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -830 0 0 {name=l249 sig_type=std_logic lab=RTP}
C {lab_pin.sym} 1920 -770 0 0 {name=l250 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1880 -800 0 0 {name=l251 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1920 -800 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -700 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 0 {name=l253 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1920 -670 0 0 {name=l254 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1880 -700 0 0 {name=l255 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1920 -700 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -600 0 0 {name=MR5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 0 {name=l257 sig_type=std_logic lab=RTP}
C {lab_pin.sym} 1920 -570 0 0 {name=l258 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1880 -600 0 0 {name=l259 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1920 -600 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -500 0 0 {name=MR7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -470 0 0 {name=l261 sig_type=std_logic lab=RTP}
C {lab_pin.sym} 1920 -530 0 0 {name=l262 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1880 -500 0 0 {name=l263 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1920 -500 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -400 0 0 {name=MR9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 0 {name=l265 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1920 -370 0 0 {name=l266 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 1880 -400 0 0 {name=l267 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1920 -400 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -800 0 0 {name=MR2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -830 0 0 {name=l269 sig_type=std_logic lab=RTN}
C {lab_pin.sym} 2120 -770 0 0 {name=l270 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2080 -800 0 0 {name=l271 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2120 -800 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -700 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 0 {name=l273 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2120 -670 0 0 {name=l274 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2080 -700 0 0 {name=l275 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2120 -700 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MR6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l277 sig_type=std_logic lab=RTN}
C {lab_pin.sym} 2120 -570 0 0 {name=l278 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2080 -600 0 0 {name=l279 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2120 -600 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=MR8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 0 {name=l281 sig_type=std_logic lab=RTN}
C {lab_pin.sym} 2120 -530 0 0 {name=l282 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2080 -500 0 0 {name=l283 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2120 -500 0 0 {name=l284 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MR10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l285 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2120 -370 0 0 {name=l286 sig_type=std_logic lab=VCS}
C {lab_pin.sym} 2080 -400 0 0 {name=l287 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2120 -400 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2300 -1100 0 0 {name=CCM model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -1130 0 0 {name=l289 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 2300 -1070 0 0 {name=l290 sig_type=std_logic lab=VSS}
T {CCM slows the common-mode loop below the VTOP pole} 2300 -1170 0 0 0.2 0.2 {}
T {0.3u/0.13u on the CR and VCS side: their channel charge shifts the output common mode} 1900 -300 0 0 0.2 0.2 {}
T {VCS and VCTRL are joined outside the cell, where the common-mode loop can be broken} 1900 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -800 0 0 {name=MR11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -770 0 0 {name=l901 sig_type=std_logic lab=RTP}
C {lab_pin.sym} 2520 -830 0 0 {name=l902 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2480 -800 0 0 {name=l903 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2520 -800 0 0 {name=l904 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -800 0 0 {name=MR12 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -770 0 0 {name=l905 sig_type=std_logic lab=RTN}
C {lab_pin.sym} 2720 -830 0 0 {name=l906 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2680 -800 0 0 {name=l907 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2720 -800 0 0 {name=l908 sig_type=std_logic lab=VDD}
T {CR meets VCM through gates like the output side: at ss_cold a lone NMOS is off at 0.55 V} 2500 -880 0 0 0.2 0.2 {}
