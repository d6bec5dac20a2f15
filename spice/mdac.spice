* ----------------------------------------------------------------
* mdac.spice : 1.5-bit MDAC with shrinking capacitor sets
* ----------------------------------------------------------------
* The OTA has its own supply pin VDDA so that its current can be
* read at the pin. The OTA's inputs are crossed (INP on SUMN) because
* B feeds each output back to the summing node of its own side.

.subckt mdac VDD VDDA VSS VINP VINN OUTP OUTN VREFP VREFN VCM VCMI
+ VBP VBPC VBN VBNC CMPP CMPN SIN ORST MUXS DACP DACN DACZ BS1 BS0 P1 P1B P2 P2B
+ ACMI0 ASUM0 AOUT0 ADAC0 AHLD0 BCMI0 BSUM0 BOUT0 BHLD0 ACMI1 ASUM1 AOUT1 ADAC1 AHLD1 BCMI1 BSUM1
+ BOUT1 BHLD1 ACMI2 ASUM2 AOUT2 ADAC2 AHLD2 BCMI2 BSUM2 BOUT2 BHLD2 ACMI3 ASUM3 AOUT3 ADAC3 AHLD3
+ BCMI3 BSUM3 BOUT3 BHLD3 ACMI4 ASUM4 AOUT4 ADAC4 AHLD4 BCMI4 BSUM4 BOUT4 BHLD4

* ---------------- amplifier ----------------
* the CMFB sense node and the controlled gates meet here, so the loop can be broken at the ota's pins
xota VDDA VSS SUMN SUMP OUTP OUTN VCM VBP VBPC VBN VBNC BS1 BS0 P1 P1B P2 P2B CMFB CMFB ota

* ---------------- capacitor sets ----------------
xcaps
+ TAP0 BAP0 TAN0 BAN0 TBP0 BBP0 TBN0 BBN0 TAP1 BAP1 TAN1 BAN1 TBP1 BBP1 TBN1 BBN1 TAP2 BAP2 TAN2 BAN2
+ TBP2 BBP2 TBN2 BBN2 TAP3 BAP3 TAN3 BAN3 TBP3 BBP3 TBN3 BBN3 TAP4 BAP4 TAN4 BAN4 TBP4 BBP4 TBN4 BBN4
+ VSS mdac_caps

* ---------------- switches ----------------
xswitches VDD VSS VINP VINN OUTP OUTN SUMP SUMN VREFP VREFN VCM VCMI CMPP CMPN
+ TAP0 BAP0 TAN0 BAN0 TBP0 BBP0 TBN0 BBN0 TAP1 BAP1 TAN1 BAN1 TBP1 BBP1 TBN1 BBN1 TAP2 BAP2 TAN2 BAN2
+ TBP2 BBP2 TBN2 BBN2 TAP3 BAP3 TAN3 BAN3 TBP3 BBP3 TBN3 BBN3 TAP4 BAP4 TAN4 BAN4 TBP4 BBP4 TBN4 BBN4
+ SIN ORST MUXS DACP DACN DACZ
+ ACMI0 ASUM0 AOUT0 ADAC0 AHLD0 BCMI0 BSUM0 BOUT0 BHLD0 ACMI1 ASUM1 AOUT1 ADAC1 AHLD1 BCMI1 BSUM1
+ BOUT1 BHLD1 ACMI2 ASUM2 AOUT2 ADAC2 AHLD2 BCMI2 BSUM2 BOUT2 BHLD2 ACMI3 ASUM3 AOUT3 ADAC3 AHLD3
+ BCMI3 BSUM3 BOUT3 BHLD3 ACMI4 ASUM4 AOUT4 ADAC4 AHLD4 BCMI4 BSUM4 BOUT4 BHLD4
+ mdac_switches

.ends mdac
