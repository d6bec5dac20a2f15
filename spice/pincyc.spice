* ----------------------------------------------------------------
* pincyc.spice : the macro with its phases and logic
* ----------------------------------------------------------------
* pincyc_seq runs in Verilator through d_cosim. Its model line,
* pincyc_seq_cosim, names the library that make builds, so the deck
* that instantiates pincyc includes it beside this file.

.subckt pincyc VDD VDDA VSS VINP VINN VREFP VREFN VCM IBIAS CLK RSTB TRIM1_7 TRIM1_6 TRIM1_5 TRIM1_4
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_7 TRIM2_6 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ TMODE3 TMODE2 TMODE1 TMODE0 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY

* ---------------- analog converter ----------------
xcore VDD VDDA VSS VINP VINN VREFP VREFN VCM IBIAS STROBE SIN ORST MUXS BS1 BS0 P1 P1B P2 P2B ACMI0
+ ASUM0 AOUT0 ADAC0 AHLD0 BCMI0 BSUM0 BOUT0 BHLD0 ACMI1 ASUM1 AOUT1 ADAC1 AHLD1 BCMI1 BSUM1 BOUT1
+ BHLD1 ACMI2 ASUM2 AOUT2 ADAC2 AHLD2 BCMI2 BSUM2 BOUT2 BHLD2 ACMI3 ASUM3 AOUT3 ADAC3 AHLD3 BCMI3
+ BSUM3 BOUT3 BHLD3 ACMI4 ASUM4 AOUT4 ADAC4 AHLD4 BCMI4 BSUM4 BOUT4 BHLD4 DACP DACN DACZ UP DN VBN
+ VBNC OUTP OUTN
+ pincyc_core

* ---------------- phases and strobe ----------------
xphase VDD VSS CLK VBN VBNC P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE phase_gen

* ---------------- sequencer, decision register and adder ----------------
abridge_in [ CLK RSTB P1 P1E P2 P2E UP DN TRIM1_7 TRIM1_6 TRIM1_5 TRIM1_4 TRIM1_3 TRIM1_2 TRIM1_1
+ TRIM1_0 TRIM2_7 TRIM2_6 TRIM2_5 TRIM2_4 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 TMODE3 TMODE2 TMODE1
+ TMODE0 ] [
+ d_clk d_rstb d_p1 d_p1e d_p2 d_p2e d_up d_dn d_trim1_7 d_trim1_6 d_trim1_5 d_trim1_4 d_trim1_3
+ d_trim1_2 d_trim1_1 d_trim1_0 d_trim2_7 d_trim2_6 d_trim2_5 d_trim2_4 d_trim2_3 d_trim2_2
+ d_trim2_1 d_trim2_0 d_tmode3 d_tmode2 d_tmode1 d_tmode0 ] pincyc_sense
acosim [ d_clk d_rstb d_p1 d_p1e d_p2 d_p2e d_up d_dn d_trim1_7 d_trim1_6 d_trim1_5 d_trim1_4
+ d_trim1_3 d_trim1_2 d_trim1_1 d_trim1_0 d_trim2_7 d_trim2_6 d_trim2_5 d_trim2_4 d_trim2_3
+ d_trim2_2 d_trim2_1 d_trim2_0 d_tmode3 d_tmode2 d_tmode1 d_tmode0 ] [
+ d_sin d_orst d_muxs d_bs1 d_bs0 d_acmi0 d_asum0 d_aout0 d_adac0 d_ahld0 d_bcmi0 d_bsum0 d_bout0
+ d_bhld0 d_acmi1 d_asum1 d_aout1 d_adac1 d_ahld1 d_bcmi1 d_bsum1 d_bout1 d_bhld1 d_acmi2 d_asum2
+ d_aout2 d_adac2 d_ahld2 d_bcmi2 d_bsum2 d_bout2 d_bhld2 d_acmi3 d_asum3 d_aout3 d_adac3 d_ahld3
+ d_bcmi3 d_bsum3 d_bout3 d_bhld3 d_acmi4 d_asum4 d_aout4 d_adac4 d_ahld4 d_bcmi4 d_bsum4 d_bout4
+ d_bhld4 d_decp d_decm d_dacp d_dacn d_dacz d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6
+ d_dout7 d_dout8 d_dout9 d_drdy ] pincyc_seq_cosim
abridge_out [ d_sin d_muxs d_bs1 d_bs0 d_aout0 d_adac0 d_bout0 d_aout1 d_adac1 d_bout1 d_aout2
+ d_adac2 d_bout2 d_aout3 d_adac3 d_bout3 d_aout4 d_adac4 d_bout4 d_decp d_decm d_dacp d_dacn
+ d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_drdy ] [
+ l_sin l_muxs l_bs1 l_bs0 l_aout0 l_adac0 l_bout0 l_aout1 l_adac1 l_bout1 l_aout2 l_adac2 l_bout2
+ l_aout3 l_adac3 l_bout3 l_aout4 l_adac4 l_bout4 l_decp l_decm l_dacp l_dacn l_dout0 l_dout1
+ l_dout2 l_dout3 l_dout4 l_dout5 l_dout6 l_dout7 l_dout8 l_dout9 l_drdy ] pincyc_edge
* outputs whose reset level is high arrive inverted
abridge_inv [ d_orst d_acmi0 d_asum0 d_ahld0 d_bcmi0 d_bsum0 d_bhld0 d_acmi1 d_asum1 d_ahld1 d_bcmi1
+ d_bsum1 d_bhld1 d_acmi2 d_asum2 d_ahld2 d_bcmi2 d_bsum2 d_bhld2 d_acmi3 d_asum3 d_ahld3 d_bcmi3
+ d_bsum3 d_bhld3 d_acmi4 d_asum4 d_ahld4 d_bcmi4 d_bsum4 d_bhld4 d_dacz ] [
+ l_orst l_acmi0 l_asum0 l_ahld0 l_bcmi0 l_bsum0 l_bhld0 l_acmi1 l_asum1 l_ahld1 l_bcmi1 l_bsum1
+ l_bhld1 l_acmi2 l_asum2 l_ahld2 l_bcmi2 l_bsum2 l_bhld2 l_acmi3 l_asum3 l_ahld3 l_bcmi3 l_bsum3
+ l_bhld3 l_acmi4 l_asum4 l_ahld4 l_bcmi4 l_bsum4 l_bhld4 l_dacz ] pincyc_edge_inverted

* Each output drives its net like a kit cell's output stage: two
* conductances to VDD and VSS, switched by the bridge level with the
* cell's own edge, so the drive follows the supply.
xdrive_sin    l_sin    SIN    VDD VSS pincyc_drive
xdrive_orst   l_orst   ORST   VDD VSS pincyc_drive
xdrive_muxs   l_muxs   MUXS   VDD VSS pincyc_drive
xdrive_bs1    l_bs1    BS1    VDD VSS pincyc_drive
xdrive_bs0    l_bs0    BS0    VDD VSS pincyc_drive
xdrive_acmi0  l_acmi0  ACMI0  VDD VSS pincyc_drive
xdrive_asum0  l_asum0  ASUM0  VDD VSS pincyc_drive
xdrive_aout0  l_aout0  AOUT0  VDD VSS pincyc_drive
xdrive_adac0  l_adac0  ADAC0  VDD VSS pincyc_drive
xdrive_ahld0  l_ahld0  AHLD0  VDD VSS pincyc_drive
xdrive_bcmi0  l_bcmi0  BCMI0  VDD VSS pincyc_drive
xdrive_bsum0  l_bsum0  BSUM0  VDD VSS pincyc_drive
xdrive_bout0  l_bout0  BOUT0  VDD VSS pincyc_drive
xdrive_bhld0  l_bhld0  BHLD0  VDD VSS pincyc_drive
xdrive_acmi1  l_acmi1  ACMI1  VDD VSS pincyc_drive
xdrive_asum1  l_asum1  ASUM1  VDD VSS pincyc_drive
xdrive_aout1  l_aout1  AOUT1  VDD VSS pincyc_drive
xdrive_adac1  l_adac1  ADAC1  VDD VSS pincyc_drive
xdrive_ahld1  l_ahld1  AHLD1  VDD VSS pincyc_drive
xdrive_bcmi1  l_bcmi1  BCMI1  VDD VSS pincyc_drive
xdrive_bsum1  l_bsum1  BSUM1  VDD VSS pincyc_drive
xdrive_bout1  l_bout1  BOUT1  VDD VSS pincyc_drive
xdrive_bhld1  l_bhld1  BHLD1  VDD VSS pincyc_drive
xdrive_acmi2  l_acmi2  ACMI2  VDD VSS pincyc_drive
xdrive_asum2  l_asum2  ASUM2  VDD VSS pincyc_drive
xdrive_aout2  l_aout2  AOUT2  VDD VSS pincyc_drive
xdrive_adac2  l_adac2  ADAC2  VDD VSS pincyc_drive
xdrive_ahld2  l_ahld2  AHLD2  VDD VSS pincyc_drive
xdrive_bcmi2  l_bcmi2  BCMI2  VDD VSS pincyc_drive
xdrive_bsum2  l_bsum2  BSUM2  VDD VSS pincyc_drive
xdrive_bout2  l_bout2  BOUT2  VDD VSS pincyc_drive
xdrive_bhld2  l_bhld2  BHLD2  VDD VSS pincyc_drive
xdrive_acmi3  l_acmi3  ACMI3  VDD VSS pincyc_drive
xdrive_asum3  l_asum3  ASUM3  VDD VSS pincyc_drive
xdrive_aout3  l_aout3  AOUT3  VDD VSS pincyc_drive
xdrive_adac3  l_adac3  ADAC3  VDD VSS pincyc_drive
xdrive_ahld3  l_ahld3  AHLD3  VDD VSS pincyc_drive
xdrive_bcmi3  l_bcmi3  BCMI3  VDD VSS pincyc_drive
xdrive_bsum3  l_bsum3  BSUM3  VDD VSS pincyc_drive
xdrive_bout3  l_bout3  BOUT3  VDD VSS pincyc_drive
xdrive_bhld3  l_bhld3  BHLD3  VDD VSS pincyc_drive
xdrive_acmi4  l_acmi4  ACMI4  VDD VSS pincyc_drive
xdrive_asum4  l_asum4  ASUM4  VDD VSS pincyc_drive
xdrive_aout4  l_aout4  AOUT4  VDD VSS pincyc_drive
xdrive_adac4  l_adac4  ADAC4  VDD VSS pincyc_drive
xdrive_ahld4  l_ahld4  AHLD4  VDD VSS pincyc_drive
xdrive_bcmi4  l_bcmi4  BCMI4  VDD VSS pincyc_drive
xdrive_bsum4  l_bsum4  BSUM4  VDD VSS pincyc_drive
xdrive_bout4  l_bout4  BOUT4  VDD VSS pincyc_drive
xdrive_bhld4  l_bhld4  BHLD4  VDD VSS pincyc_drive
xdrive_decp   l_decp   DECP   VDD VSS pincyc_drive
xdrive_decm   l_decm   DECM   VDD VSS pincyc_drive
xdrive_dacp   l_dacp   DACP   VDD VSS pincyc_drive
xdrive_dacn   l_dacn   DACN   VDD VSS pincyc_drive
xdrive_dacz   l_dacz   DACZ   VDD VSS pincyc_drive
xdrive_dout0  l_dout0  DOUT0  VDD VSS pincyc_drive
xdrive_dout1  l_dout1  DOUT1  VDD VSS pincyc_drive
xdrive_dout2  l_dout2  DOUT2  VDD VSS pincyc_drive
xdrive_dout3  l_dout3  DOUT3  VDD VSS pincyc_drive
xdrive_dout4  l_dout4  DOUT4  VDD VSS pincyc_drive
xdrive_dout5  l_dout5  DOUT5  VDD VSS pincyc_drive
xdrive_dout6  l_dout6  DOUT6  VDD VSS pincyc_drive
xdrive_dout7  l_dout7  DOUT7  VDD VSS pincyc_drive
xdrive_dout8  l_dout8  DOUT8  VDD VSS pincyc_drive
xdrive_dout9  l_dout9  DOUT9  VDD VSS pincyc_drive
xdrive_drdy   l_drdy   DRDY   VDD VSS pincyc_drive

* ---------------- routed loads of the sequencer's inputs ----------------
.include pincyc_seq_loads.spice

* ---------------- bridge models ----------------
* Inputs read their nets 100 ps late, as a kit gate would. With 10 ps
* the bridges on UP and DN stopped the transient at a strobe edge.
.model pincyc_sense adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model pincyc_edge  dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model pincyc_edge_inverted dac_bridge (out_low=1 out_high=0 out_undef=0.5 t_rise=20p t_fall=20p)
.ends pincyc

* ---------------- output stage of a kit cell ----------------
* Every gated output leaves the routed sequencer through an sg13g2_buf_1,
* 2.76 kohm at the typical Liberty (spice/pincyc_seq_loads.spice).
.subckt pincyc_drive CTL OUT VDD VSS
bup VDD OUT i = v(CTL)*(v(VDD)-v(OUT))/2.76k
bdn OUT VSS i = (1-v(CTL))*(v(OUT)-v(VSS))/2.76k
.ends pincyc_drive
