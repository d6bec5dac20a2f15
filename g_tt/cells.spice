* The cells of bench ota_loop
* bias
.subckt bias VDD VSS IBIAS VBP VBPC VBN VBNC VCMI
XMN1 IBIAS IBIAS SI VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XMN2 IBIAS IBIAS SI VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XMN3 SI VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMN4 VBP IBIAS SA VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XMN5 SA VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP1 S1 VSS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMP2 X1 VBP S1 VDD sg13_lv_pmos w=16u l=2u ng=2 m=1
XMP3 VBP VBPC X1 VDD sg13_lv_pmos w=6u l=1u ng=1 m=1
XMP4 S2 VSS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMP5 X2 VBP S2 VDD sg13_lv_pmos w=16u l=2u ng=2 m=1
XMP6 VBN VBPC X2 VDD sg13_lv_pmos w=6u l=1u ng=1 m=1
XMN6 VBN VBNC X3 VSS sg13_lv_nmos w=3u l=1u ng=1 m=1
XMN7 X3 VBN S3 VSS sg13_lv_nmos w=6u l=2u ng=1 m=1
XMN8 S3 VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMP7 S4 VSS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMP8 VBNC VBP S4 VDD sg13_lv_pmos w=8u l=2u ng=1 m=1
XMN9 VBNC VBNC VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 m=1
XMP9 VBPC VBPC VDD VDD sg13_lv_pmos w=1u l=6u ng=1 m=1
XMN10 VBPC IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1
XMP10 S5 VSS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMP11 VCMI VBP S5 VDD sg13_lv_pmos w=16u l=2u ng=2 m=1
XMP12 VCMI VBP S5 VDD sg13_lv_pmos w=16u l=2u ng=2 m=1
XMN11 VCMI VCMI VSS VSS sg13_lv_nmos w=6.5u l=2u ng=1 m=1
XCD1 VCMI VSS cap_cmim w=50u l=50u m=1
XCD2 VDD VBP cap_cmim w=20u l=20u m=1
XCD3 VBN VSS cap_cmim w=20u l=20u m=1
.ends bias

* ota
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

.subckt ota VDD VSS INP INN OUTP OUTN VCM VBP VBPC VBN VBNC BS1 BS0 P1 P1B P2 P2B
x1 BS0B BS0 VDD VSS sg13g2_inv_1
x2 BS1B BS1 VDD VSS sg13g2_inv_1
XMSP0 SP0 VSS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMT0 TAIL VBP SP0 VDD sg13_lv_pmos w=22u l=2u ng=2 m=1
XMUP0 UP VCTRL SP0 VDD sg13_lv_pmos w=8.8u l=2u ng=1 m=1
XMUN0 UN VCTRL SP0 VDD sg13_lv_pmos w=8.8u l=2u ng=1 m=1
XMBP0 FP VBN SN0 VSS sg13_lv_nmos w=7.3u l=2u ng=1 m=1
XMBN0 FN VBN SN0 VSS sg13_lv_nmos w=7.3u l=2u ng=1 m=1
XMSN0 SN0 VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMSP1 SP1 BS0B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMT1 TAIL VBP SP1 VDD sg13_lv_pmos w=22u l=2u ng=2 m=1
XMUP1 UP VCTRL SP1 VDD sg13_lv_pmos w=8.8u l=2u ng=1 m=1
XMUN1 UN VCTRL SP1 VDD sg13_lv_pmos w=8.8u l=2u ng=1 m=1
XMBP1 FP VBN SN1 VSS sg13_lv_nmos w=7.3u l=2u ng=1 m=1
XMBN1 FN VBN SN1 VSS sg13_lv_nmos w=7.3u l=2u ng=1 m=1
XMSN1 SN1 BS0 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMSP2 SP2 BS1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMT2 TAIL VBP SP2 VDD sg13_lv_pmos w=22u l=2u ng=2 m=1
XMUP2 UP VCTRL SP2 VDD sg13_lv_pmos w=8.8u l=2u ng=1 m=1
XMUN2 UN VCTRL SP2 VDD sg13_lv_pmos w=8.8u l=2u ng=1 m=1
XMBP2 FP VBN SN2 VSS sg13_lv_nmos w=7.3u l=2u ng=1 m=1
XMBN2 FN VBN SN2 VSS sg13_lv_nmos w=7.3u l=2u ng=1 m=1
XMSN2 SN2 BS1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMSP3 SP3 BS1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMT3 TAIL VBP SP3 VDD sg13_lv_pmos w=22u l=2u ng=2 m=1
XMUP3 UP VCTRL SP3 VDD sg13_lv_pmos w=8.8u l=2u ng=1 m=1
XMUN3 UN VCTRL SP3 VDD sg13_lv_pmos w=8.8u l=2u ng=1 m=1
XMBP3 FP VBN SN3 VSS sg13_lv_nmos w=7.3u l=2u ng=1 m=1
XMBN3 FN VBN SN3 VSS sg13_lv_nmos w=7.3u l=2u ng=1 m=1
XMSN3 SN3 BS1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM1 FN INP TAIL TAIL sg13_lv_pmos w=16u l=2u ng=1 m=1
XM2 FP INN TAIL TAIL sg13_lv_pmos w=16u l=2u ng=1 m=1
XMCP1 OUTP VBPC UP VDD sg13_lv_pmos w=16u l=1u ng=1 m=1
XMCP2 OUTN VBPC UN VDD sg13_lv_pmos w=16u l=1u ng=1 m=1
XMCN1 OUTP GP FP VSS sg13_lv_nmos w=16u l=2u ng=1 m=1
XMCN2 OUTN GN FN VSS sg13_lv_nmos w=16u l=2u ng=1 m=1
XCS1 OUTP VCS cap_cmim w=7u l=7u m=1
XCS2 OUTN VCS cap_cmim w=7u l=7u m=1
XCR1 RTP RBP cap_cmim w=5u l=5u m=1
XCR2 RTN RBN cap_cmim w=5u l=5u m=1
XMR1 RTP P1 VCM VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMR3 RBP P1B VBP VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMR5 RTP P2 OUTP VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMR7 RTP P2B OUTP VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMR9 RBP P2B VCS VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMR2 RTN P1 VCM VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMR4 RBN P1B VBP VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMR6 RTN P2 OUTN VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMR8 RTN P2B OUTN VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMR10 RBN P2B VCS VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
Vcmfb VCTRL VCS 0
XMLP GP VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMAP GP FP VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMLN GN VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
XMAN GN FN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
.ends ota
