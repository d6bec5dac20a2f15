v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mdac_caps.sch : MDAC capacitor array, 64 MIM units} -40 -240 0 0 0.5 0.5 {}
T {Summing (bottom) plate goes to PLUS, the upper electrode, and the driven (top)
plate to MINUS, because the lower electrode carries the larger parasitic to substrate.} -40 -190 0 0 0.3 0.3 {}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=TAP0}
C {iopin.sym} -200 -30 0 0 {name=p2 lab=BAP0}
C {iopin.sym} -200 0 0 0 {name=p3 lab=TAN0}
C {iopin.sym} -200 30 0 0 {name=p4 lab=BAN0}
C {iopin.sym} -200 60 0 0 {name=p5 lab=TBP0}
C {iopin.sym} -200 90 0 0 {name=p6 lab=BBP0}
C {iopin.sym} -200 120 0 0 {name=p7 lab=TBN0}
C {iopin.sym} -200 150 0 0 {name=p8 lab=BBN0}
C {iopin.sym} -200 180 0 0 {name=p9 lab=TAP1}
C {iopin.sym} -200 210 0 0 {name=p10 lab=BAP1}
C {iopin.sym} -200 240 0 0 {name=p11 lab=TAN1}
C {iopin.sym} -200 270 0 0 {name=p12 lab=BAN1}
C {iopin.sym} -200 300 0 0 {name=p13 lab=TBP1}
C {iopin.sym} -200 330 0 0 {name=p14 lab=BBP1}
C {iopin.sym} -200 360 0 0 {name=p15 lab=TBN1}
C {iopin.sym} -200 390 0 0 {name=p16 lab=BBN1}
C {iopin.sym} -200 420 0 0 {name=p17 lab=TAP2}
C {iopin.sym} -200 450 0 0 {name=p18 lab=BAP2}
C {iopin.sym} -200 480 0 0 {name=p19 lab=TAN2}
C {iopin.sym} -200 510 0 0 {name=p20 lab=BAN2}
C {iopin.sym} -200 540 0 0 {name=p21 lab=TBP2}
C {iopin.sym} -200 570 0 0 {name=p22 lab=BBP2}
C {iopin.sym} -200 600 0 0 {name=p23 lab=TBN2}
C {iopin.sym} -200 630 0 0 {name=p24 lab=BBN2}
C {iopin.sym} -200 660 0 0 {name=p25 lab=TAP3}
C {iopin.sym} -200 690 0 0 {name=p26 lab=BAP3}
C {iopin.sym} -200 720 0 0 {name=p27 lab=TAN3}
C {iopin.sym} -200 750 0 0 {name=p28 lab=BAN3}
C {iopin.sym} -200 780 0 0 {name=p29 lab=TBP3}
C {iopin.sym} -200 810 0 0 {name=p30 lab=BBP3}
C {iopin.sym} -200 840 0 0 {name=p31 lab=TBN3}
C {iopin.sym} -200 870 0 0 {name=p32 lab=BBN3}
C {iopin.sym} -200 900 0 0 {name=p33 lab=TAP4}
C {iopin.sym} -200 930 0 0 {name=p34 lab=BAP4}
C {iopin.sym} -200 960 0 0 {name=p35 lab=TAN4}
C {iopin.sym} -200 990 0 0 {name=p36 lab=BAN4}
C {iopin.sym} -200 1020 0 0 {name=p37 lab=TBP4}
C {iopin.sym} -200 1050 0 0 {name=p38 lab=BBP4}
C {iopin.sym} -200 1080 0 0 {name=p39 lab=TBN4}
C {iopin.sym} -200 1110 0 0 {name=p40 lab=BBN4}
C {iopin.sym} -200 1140 0 0 {name=p41 lab=VSS}
T {piece 0, 8 units} 100 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 40 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 10 0 0 {name=l1 sig_type=std_logic lab=BAP0}
C {lab_pin.sym} 100 70 0 0 {name=l2 sig_type=std_logic lab=TAP0}
C {sg13g2_pr/cap_cmim.sym} 180 40 0 0 {name=C2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 10 0 0 {name=l3 sig_type=std_logic lab=BAP0}
C {lab_pin.sym} 180 70 0 0 {name=l4 sig_type=std_logic lab=TAP0}
C {sg13g2_pr/cap_cmim.sym} 260 40 0 0 {name=C3 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 10 0 0 {name=l5 sig_type=std_logic lab=BAP0}
C {lab_pin.sym} 260 70 0 0 {name=l6 sig_type=std_logic lab=TAP0}
C {sg13g2_pr/cap_cmim.sym} 340 40 0 0 {name=C4 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 10 0 0 {name=l7 sig_type=std_logic lab=BAP0}
C {lab_pin.sym} 340 70 0 0 {name=l8 sig_type=std_logic lab=TAP0}
C {sg13g2_pr/cap_cmim.sym} 420 40 0 0 {name=C5 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=l9 sig_type=std_logic lab=BAP0}
C {lab_pin.sym} 420 70 0 0 {name=l10 sig_type=std_logic lab=TAP0}
C {sg13g2_pr/cap_cmim.sym} 500 40 0 0 {name=C6 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 10 0 0 {name=l11 sig_type=std_logic lab=BAP0}
C {lab_pin.sym} 500 70 0 0 {name=l12 sig_type=std_logic lab=TAP0}
C {sg13g2_pr/cap_cmim.sym} 580 40 0 0 {name=C7 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 10 0 0 {name=l13 sig_type=std_logic lab=BAP0}
C {lab_pin.sym} 580 70 0 0 {name=l14 sig_type=std_logic lab=TAP0}
C {sg13g2_pr/cap_cmim.sym} 660 40 0 0 {name=C8 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 10 0 0 {name=l15 sig_type=std_logic lab=BAP0}
C {lab_pin.sym} 660 70 0 0 {name=l16 sig_type=std_logic lab=TAP0}
C {sg13g2_pr/cap_cmim.sym} 800 40 0 0 {name=C9 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 10 0 0 {name=l17 sig_type=std_logic lab=BAN0}
C {lab_pin.sym} 800 70 0 0 {name=l18 sig_type=std_logic lab=TAN0}
C {sg13g2_pr/cap_cmim.sym} 880 40 0 0 {name=C10 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 10 0 0 {name=l19 sig_type=std_logic lab=BAN0}
C {lab_pin.sym} 880 70 0 0 {name=l20 sig_type=std_logic lab=TAN0}
C {sg13g2_pr/cap_cmim.sym} 960 40 0 0 {name=C11 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 10 0 0 {name=l21 sig_type=std_logic lab=BAN0}
C {lab_pin.sym} 960 70 0 0 {name=l22 sig_type=std_logic lab=TAN0}
C {sg13g2_pr/cap_cmim.sym} 1040 40 0 0 {name=C12 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 10 0 0 {name=l23 sig_type=std_logic lab=BAN0}
C {lab_pin.sym} 1040 70 0 0 {name=l24 sig_type=std_logic lab=TAN0}
C {sg13g2_pr/cap_cmim.sym} 1120 40 0 0 {name=C13 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 10 0 0 {name=l25 sig_type=std_logic lab=BAN0}
C {lab_pin.sym} 1120 70 0 0 {name=l26 sig_type=std_logic lab=TAN0}
C {sg13g2_pr/cap_cmim.sym} 1200 40 0 0 {name=C14 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 10 0 0 {name=l27 sig_type=std_logic lab=BAN0}
C {lab_pin.sym} 1200 70 0 0 {name=l28 sig_type=std_logic lab=TAN0}
C {sg13g2_pr/cap_cmim.sym} 1280 40 0 0 {name=C15 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 10 0 0 {name=l29 sig_type=std_logic lab=BAN0}
C {lab_pin.sym} 1280 70 0 0 {name=l30 sig_type=std_logic lab=TAN0}
C {sg13g2_pr/cap_cmim.sym} 1360 40 0 0 {name=C16 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 10 0 0 {name=l31 sig_type=std_logic lab=BAN0}
C {lab_pin.sym} 1360 70 0 0 {name=l32 sig_type=std_logic lab=TAN0}
C {sg13g2_pr/cap_cmim.sym} 1500 40 0 0 {name=C17 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 10 0 0 {name=l33 sig_type=std_logic lab=BBP0}
C {lab_pin.sym} 1500 70 0 0 {name=l34 sig_type=std_logic lab=TBP0}
C {sg13g2_pr/cap_cmim.sym} 1580 40 0 0 {name=C18 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 10 0 0 {name=l35 sig_type=std_logic lab=BBP0}
C {lab_pin.sym} 1580 70 0 0 {name=l36 sig_type=std_logic lab=TBP0}
C {sg13g2_pr/cap_cmim.sym} 1660 40 0 0 {name=C19 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 10 0 0 {name=l37 sig_type=std_logic lab=BBP0}
C {lab_pin.sym} 1660 70 0 0 {name=l38 sig_type=std_logic lab=TBP0}
C {sg13g2_pr/cap_cmim.sym} 1740 40 0 0 {name=C20 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1740 10 0 0 {name=l39 sig_type=std_logic lab=BBP0}
C {lab_pin.sym} 1740 70 0 0 {name=l40 sig_type=std_logic lab=TBP0}
C {sg13g2_pr/cap_cmim.sym} 1820 40 0 0 {name=C21 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 10 0 0 {name=l41 sig_type=std_logic lab=BBP0}
C {lab_pin.sym} 1820 70 0 0 {name=l42 sig_type=std_logic lab=TBP0}
C {sg13g2_pr/cap_cmim.sym} 1900 40 0 0 {name=C22 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 10 0 0 {name=l43 sig_type=std_logic lab=BBP0}
C {lab_pin.sym} 1900 70 0 0 {name=l44 sig_type=std_logic lab=TBP0}
C {sg13g2_pr/cap_cmim.sym} 1980 40 0 0 {name=C23 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1980 10 0 0 {name=l45 sig_type=std_logic lab=BBP0}
C {lab_pin.sym} 1980 70 0 0 {name=l46 sig_type=std_logic lab=TBP0}
C {sg13g2_pr/cap_cmim.sym} 2060 40 0 0 {name=C24 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2060 10 0 0 {name=l47 sig_type=std_logic lab=BBP0}
C {lab_pin.sym} 2060 70 0 0 {name=l48 sig_type=std_logic lab=TBP0}
C {sg13g2_pr/cap_cmim.sym} 2200 40 0 0 {name=C25 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 10 0 0 {name=l49 sig_type=std_logic lab=BBN0}
C {lab_pin.sym} 2200 70 0 0 {name=l50 sig_type=std_logic lab=TBN0}
C {sg13g2_pr/cap_cmim.sym} 2280 40 0 0 {name=C26 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2280 10 0 0 {name=l51 sig_type=std_logic lab=BBN0}
C {lab_pin.sym} 2280 70 0 0 {name=l52 sig_type=std_logic lab=TBN0}
C {sg13g2_pr/cap_cmim.sym} 2360 40 0 0 {name=C27 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2360 10 0 0 {name=l53 sig_type=std_logic lab=BBN0}
C {lab_pin.sym} 2360 70 0 0 {name=l54 sig_type=std_logic lab=TBN0}
C {sg13g2_pr/cap_cmim.sym} 2440 40 0 0 {name=C28 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2440 10 0 0 {name=l55 sig_type=std_logic lab=BBN0}
C {lab_pin.sym} 2440 70 0 0 {name=l56 sig_type=std_logic lab=TBN0}
C {sg13g2_pr/cap_cmim.sym} 2520 40 0 0 {name=C29 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2520 10 0 0 {name=l57 sig_type=std_logic lab=BBN0}
C {lab_pin.sym} 2520 70 0 0 {name=l58 sig_type=std_logic lab=TBN0}
C {sg13g2_pr/cap_cmim.sym} 2600 40 0 0 {name=C30 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 10 0 0 {name=l59 sig_type=std_logic lab=BBN0}
C {lab_pin.sym} 2600 70 0 0 {name=l60 sig_type=std_logic lab=TBN0}
C {sg13g2_pr/cap_cmim.sym} 2680 40 0 0 {name=C31 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2680 10 0 0 {name=l61 sig_type=std_logic lab=BBN0}
C {lab_pin.sym} 2680 70 0 0 {name=l62 sig_type=std_logic lab=TBN0}
C {sg13g2_pr/cap_cmim.sym} 2760 40 0 0 {name=C32 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2760 10 0 0 {name=l63 sig_type=std_logic lab=BBN0}
C {lab_pin.sym} 2760 70 0 0 {name=l64 sig_type=std_logic lab=TBN0}
T {piece 1, 4 units} 100 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=C33 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l65 sig_type=std_logic lab=BAP1}
C {lab_pin.sym} 100 330 0 0 {name=l66 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/cap_cmim.sym} 180 300 0 0 {name=C34 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 270 0 0 {name=l67 sig_type=std_logic lab=BAP1}
C {lab_pin.sym} 180 330 0 0 {name=l68 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/cap_cmim.sym} 260 300 0 0 {name=C35 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 270 0 0 {name=l69 sig_type=std_logic lab=BAP1}
C {lab_pin.sym} 260 330 0 0 {name=l70 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/cap_cmim.sym} 340 300 0 0 {name=C36 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l71 sig_type=std_logic lab=BAP1}
C {lab_pin.sym} 340 330 0 0 {name=l72 sig_type=std_logic lab=TAP1}
C {sg13g2_pr/cap_cmim.sym} 480 300 0 0 {name=C37 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l73 sig_type=std_logic lab=BAN1}
C {lab_pin.sym} 480 330 0 0 {name=l74 sig_type=std_logic lab=TAN1}
C {sg13g2_pr/cap_cmim.sym} 560 300 0 0 {name=C38 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 270 0 0 {name=l75 sig_type=std_logic lab=BAN1}
C {lab_pin.sym} 560 330 0 0 {name=l76 sig_type=std_logic lab=TAN1}
C {sg13g2_pr/cap_cmim.sym} 640 300 0 0 {name=C39 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l77 sig_type=std_logic lab=BAN1}
C {lab_pin.sym} 640 330 0 0 {name=l78 sig_type=std_logic lab=TAN1}
C {sg13g2_pr/cap_cmim.sym} 720 300 0 0 {name=C40 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l79 sig_type=std_logic lab=BAN1}
C {lab_pin.sym} 720 330 0 0 {name=l80 sig_type=std_logic lab=TAN1}
C {sg13g2_pr/cap_cmim.sym} 860 300 0 0 {name=C41 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l81 sig_type=std_logic lab=BBP1}
C {lab_pin.sym} 860 330 0 0 {name=l82 sig_type=std_logic lab=TBP1}
C {sg13g2_pr/cap_cmim.sym} 940 300 0 0 {name=C42 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 270 0 0 {name=l83 sig_type=std_logic lab=BBP1}
C {lab_pin.sym} 940 330 0 0 {name=l84 sig_type=std_logic lab=TBP1}
C {sg13g2_pr/cap_cmim.sym} 1020 300 0 0 {name=C43 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l85 sig_type=std_logic lab=BBP1}
C {lab_pin.sym} 1020 330 0 0 {name=l86 sig_type=std_logic lab=TBP1}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=C44 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l87 sig_type=std_logic lab=BBP1}
C {lab_pin.sym} 1100 330 0 0 {name=l88 sig_type=std_logic lab=TBP1}
C {sg13g2_pr/cap_cmim.sym} 1240 300 0 0 {name=C45 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 270 0 0 {name=l89 sig_type=std_logic lab=BBN1}
C {lab_pin.sym} 1240 330 0 0 {name=l90 sig_type=std_logic lab=TBN1}
C {sg13g2_pr/cap_cmim.sym} 1320 300 0 0 {name=C46 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l91 sig_type=std_logic lab=BBN1}
C {lab_pin.sym} 1320 330 0 0 {name=l92 sig_type=std_logic lab=TBN1}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=C47 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l93 sig_type=std_logic lab=BBN1}
C {lab_pin.sym} 1400 330 0 0 {name=l94 sig_type=std_logic lab=TBN1}
C {sg13g2_pr/cap_cmim.sym} 1480 300 0 0 {name=C48 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 270 0 0 {name=l95 sig_type=std_logic lab=BBN1}
C {lab_pin.sym} 1480 330 0 0 {name=l96 sig_type=std_logic lab=TBN1}
T {piece 2, 2 units} 100 460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 560 0 0 {name=C49 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 530 0 0 {name=l97 sig_type=std_logic lab=BAP2}
C {lab_pin.sym} 100 590 0 0 {name=l98 sig_type=std_logic lab=TAP2}
C {sg13g2_pr/cap_cmim.sym} 180 560 0 0 {name=C50 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 530 0 0 {name=l99 sig_type=std_logic lab=BAP2}
C {lab_pin.sym} 180 590 0 0 {name=l100 sig_type=std_logic lab=TAP2}
C {sg13g2_pr/cap_cmim.sym} 320 560 0 0 {name=C51 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l101 sig_type=std_logic lab=BAN2}
C {lab_pin.sym} 320 590 0 0 {name=l102 sig_type=std_logic lab=TAN2}
C {sg13g2_pr/cap_cmim.sym} 400 560 0 0 {name=C52 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 530 0 0 {name=l103 sig_type=std_logic lab=BAN2}
C {lab_pin.sym} 400 590 0 0 {name=l104 sig_type=std_logic lab=TAN2}
C {sg13g2_pr/cap_cmim.sym} 540 560 0 0 {name=C53 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 540 530 0 0 {name=l105 sig_type=std_logic lab=BBP2}
C {lab_pin.sym} 540 590 0 0 {name=l106 sig_type=std_logic lab=TBP2}
C {sg13g2_pr/cap_cmim.sym} 620 560 0 0 {name=C54 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l107 sig_type=std_logic lab=BBP2}
C {lab_pin.sym} 620 590 0 0 {name=l108 sig_type=std_logic lab=TBP2}
C {sg13g2_pr/cap_cmim.sym} 760 560 0 0 {name=C55 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 760 530 0 0 {name=l109 sig_type=std_logic lab=BBN2}
C {lab_pin.sym} 760 590 0 0 {name=l110 sig_type=std_logic lab=TBN2}
C {sg13g2_pr/cap_cmim.sym} 840 560 0 0 {name=C56 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 530 0 0 {name=l111 sig_type=std_logic lab=BBN2}
C {lab_pin.sym} 840 590 0 0 {name=l112 sig_type=std_logic lab=TBN2}
T {piece 3, 1 units} 100 720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 820 0 0 {name=C57 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 790 0 0 {name=l113 sig_type=std_logic lab=BAP3}
C {lab_pin.sym} 100 850 0 0 {name=l114 sig_type=std_logic lab=TAP3}
C {sg13g2_pr/cap_cmim.sym} 240 820 0 0 {name=C58 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 790 0 0 {name=l115 sig_type=std_logic lab=BAN3}
C {lab_pin.sym} 240 850 0 0 {name=l116 sig_type=std_logic lab=TAN3}
C {sg13g2_pr/cap_cmim.sym} 380 820 0 0 {name=C59 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 790 0 0 {name=l117 sig_type=std_logic lab=BBP3}
C {lab_pin.sym} 380 850 0 0 {name=l118 sig_type=std_logic lab=TBP3}
C {sg13g2_pr/cap_cmim.sym} 520 820 0 0 {name=C60 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 790 0 0 {name=l119 sig_type=std_logic lab=BBN3}
C {lab_pin.sym} 520 850 0 0 {name=l120 sig_type=std_logic lab=TBN3}
T {piece 4, 1 units} 100 980 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 1080 0 0 {name=C61 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1050 0 0 {name=l121 sig_type=std_logic lab=BAP4}
C {lab_pin.sym} 100 1110 0 0 {name=l122 sig_type=std_logic lab=TAP4}
C {sg13g2_pr/cap_cmim.sym} 240 1080 0 0 {name=C62 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1050 0 0 {name=l123 sig_type=std_logic lab=BAN4}
C {lab_pin.sym} 240 1110 0 0 {name=l124 sig_type=std_logic lab=TAN4}
C {sg13g2_pr/cap_cmim.sym} 380 1080 0 0 {name=C63 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 1050 0 0 {name=l125 sig_type=std_logic lab=BBP4}
C {lab_pin.sym} 380 1110 0 0 {name=l126 sig_type=std_logic lab=TBP4}
C {sg13g2_pr/cap_cmim.sym} 520 1080 0 0 {name=C64 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1050 0 0 {name=l127 sig_type=std_logic lab=BBN4}
C {lab_pin.sym} 520 1110 0 0 {name=l128 sig_type=std_logic lab=TBN4}
T {dummy ring, both plates on VSS
layout needs 36 units around the 8 x 8 array} 100 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 1540 0 0 {name=C65 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1510 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1570 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 180 1540 0 0 {name=C66 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 1510 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1570 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 1540 0 0 {name=C67 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1510 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 1570 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 340 1540 0 0 {name=C68 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1510 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1570 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 1540 0 0 {name=C69 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1510 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1570 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 500 1540 0 0 {name=C70 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1510 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1570 0 0 {name=l140 sig_type=std_logic lab=VSS}
