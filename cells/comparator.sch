v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
T {comparator.sch : StrongARM comparator with reference pair} -400 -740 0 0 0.3 0.3 {}
T {--------------------------------------------------------} -400 -720 0 0 0.3 0.3 {}
C {iopin.sym} -380 -660 0 0 {name=p1 lab=VDD}
C {iopin.sym} -380 -630 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -600 0 0 {name=p3 lab=INP}
C {ipin.sym} -380 -570 0 0 {name=p4 lab=INN}
C {ipin.sym} -380 -540 0 0 {name=p5 lab=REFP}
C {ipin.sym} -380 -510 0 0 {name=p6 lab=REFN}
C {ipin.sym} -380 -480 0 0 {name=p7 lab=CLK}
C {opin.sym} -380 -450 0 0 {name=p8 lab=OUTP}
C {opin.sym} -380 -420 0 0 {name=p9 lab=OUTN}
T {tail switch} 300 540 0 0 0.3 0.3 {}
T {Sized for about 80 uA at ss_cold so the pair} 300 560 0 0 0.25 0.25 {}
T {integrates in well under a nanosecond.} 300 575 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=p10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 480 0 0 {name=p11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 510 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=p13 sig_type=std_logic lab=VSS}
T {signal and reference pairs} 0 330 0 0 0.3 0.3 {}
T {Equal pairs at L = 0.5 um. The long channel lowers} 0 350 0 0 0.25 0.25 {}
T {the threshold for headroom at 1.08 V and 2 um x 0.5 um} 0 365 0 0 0.25 0.25 {}
T {keeps threshold sigma near 10 mV.} 0 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 280 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 250 0 1 {name=p14 sig_type=std_logic lab=XA}
C {lab_pin.sym} 80 280 0 0 {name=p15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 310 0 1 {name=p16 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 280 0 1 {name=p17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 280 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 250 0 1 {name=p18 sig_type=std_logic lab=XA}
C {lab_pin.sym} 230 280 0 0 {name=p19 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 270 310 0 1 {name=p20 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 270 280 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 280 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 250 0 1 {name=p22 sig_type=std_logic lab=XB}
C {lab_pin.sym} 530 280 0 0 {name=p23 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 570 310 0 1 {name=p24 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 570 280 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 280 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 250 0 1 {name=p26 sig_type=std_logic lab=XB}
C {lab_pin.sym} 680 280 0 0 {name=p27 sig_type=std_logic lab=INN}
C {lab_pin.sym} 720 310 0 1 {name=p28 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 280 0 1 {name=p29 sig_type=std_logic lab=VSS}
T {cross-coupled latch} 900 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 120 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 90 0 1 {name=p30 sig_type=std_logic lab=LA}
C {lab_pin.sym} 230 120 0 0 {name=p31 sig_type=std_logic lab=LB}
C {lab_pin.sym} 270 150 0 1 {name=p32 sig_type=std_logic lab=XA}
C {lab_pin.sym} 270 120 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 120 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 90 0 1 {name=p34 sig_type=std_logic lab=LB}
C {lab_pin.sym} 530 120 0 0 {name=p35 sig_type=std_logic lab=LA}
C {lab_pin.sym} 570 150 0 1 {name=p36 sig_type=std_logic lab=XB}
C {lab_pin.sym} 570 120 0 1 {name=p37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -60 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=p38 sig_type=std_logic lab=LA}
C {lab_pin.sym} 230 -60 0 0 {name=p39 sig_type=std_logic lab=LB}
C {lab_pin.sym} 270 -90 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -60 0 1 {name=p41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -60 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 1 {name=p42 sig_type=std_logic lab=LB}
C {lab_pin.sym} 530 -60 0 0 {name=p43 sig_type=std_logic lab=LA}
C {lab_pin.sym} 570 -90 0 1 {name=p44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 -60 0 1 {name=p45 sig_type=std_logic lab=VDD}
T {reset switches} 0 -260 0 0 0.3 0.3 {}
T {The pair drains are precharged too, so no charge} 0 -240 0 0 0.25 0.25 {}
T {from the previous decision survives the reset.} 0 -225 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -320 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -290 0 1 {name=p46 sig_type=std_logic lab=XA}
C {lab_pin.sym} 80 -320 0 0 {name=p47 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 -350 0 1 {name=p48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -320 0 1 {name=p49 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -320 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -290 0 1 {name=p50 sig_type=std_logic lab=LA}
C {lab_pin.sym} 230 -320 0 0 {name=p51 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 270 -350 0 1 {name=p52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -320 0 1 {name=p53 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -320 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -290 0 1 {name=p54 sig_type=std_logic lab=LB}
C {lab_pin.sym} 530 -320 0 0 {name=p55 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 570 -350 0 1 {name=p56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 -320 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -320 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -290 0 1 {name=p58 sig_type=std_logic lab=XB}
C {lab_pin.sym} 680 -320 0 0 {name=p59 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 720 -350 0 1 {name=p60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -320 0 1 {name=p61 sig_type=std_logic lab=VDD}
T {output buffers} 900 -160 0 0 0.3 0.3 {}
T {Both latch nodes sit high in reset, so both outputs} 900 -140 0 0 0.25 0.25 {}
T {read 0 until the latch has resolved.} 900 -125 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -60 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 -60 0 0 {name=p62 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1040 -60 0 1 {name=p63 sig_type=std_logic lab=OUTP}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 40 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 40 0 0 {name=p64 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1040 40 0 1 {name=p65 sig_type=std_logic lab=OUTN}
T {kickback hold capacitors} 0 520 0 0 0.3 0.3 {}
T {The multiplexer leaves the inputs at several kohm, so the} 0 540 0 0 0.25 0.25 {}
T {strobe kicked a bare input by 100 mV and flipped a 276 mV} 0 555 0 0 0.25 0.25 {}
T {decision. 9u x 9u (123 fF) per input, 246 fF per node with two.} 0 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=C1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=p70 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 670 0 1 {name=p71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 640 0 0 {name=C2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 610 0 1 {name=p72 sig_type=std_logic lab=INN}
C {lab_pin.sym} 150 670 0 1 {name=p73 sig_type=std_logic lab=VSS}
