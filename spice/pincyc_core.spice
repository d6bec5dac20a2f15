* ----------------------------------------------------------------
* pincyc_core.spice : analog converter below the logic
* ----------------------------------------------------------------
.subckt pincyc_core VDD VDDA VSS VINP VINN VREFP VREFN VCM IBIAS STROBE
+ SIN ORST MUXS BS1 BS0 P1 P1B P2 P2B
+ ACMI0 ASUM0 AOUT0 ADAC0 AHLD0 BCMI0 BSUM0 BOUT0 BHLD0 ACMI1 ASUM1 AOUT1 ADAC1 AHLD1 BCMI1 BSUM1
+ BOUT1 BHLD1 ACMI2 ASUM2 AOUT2 ADAC2 AHLD2 BCMI2 BSUM2 BOUT2 BHLD2 ACMI3 ASUM3 AOUT3 ADAC3 AHLD3
+ BCMI3 BSUM3 BOUT3 BHLD3 ACMI4 ASUM4 AOUT4 ADAC4 AHLD4 BCMI4 BSUM4 BOUT4 BHLD4
+ DACP DACN DACZ UP DN VBN VBNC OUTP OUTN

* ---------------- bias and references ----------------
xbias   VDD VSS IBIAS VBP VBPC VBN VBNC VCMI bias
xladder VREFP VREFN TAPP TAPN VSS ref_ladder

* ---------------- MDAC ----------------
xmdac VDD VDDA VSS VINP VINN OUTP OUTN VREFP VREFN VCM VCMI
+ VBP VBPC VBN VBNC CMPP CMPN SIN ORST MUXS DACP DACN DACZ BS1 BS0 P1 P1B P2 P2B
+ ACMI0 ASUM0 AOUT0 ADAC0 AHLD0 BCMI0 BSUM0 BOUT0 BHLD0 ACMI1 ASUM1 AOUT1 ADAC1 AHLD1 BCMI1 BSUM1
+ BOUT1 BHLD1 ACMI2 ASUM2 AOUT2 ADAC2 AHLD2 BCMI2 BSUM2 BOUT2 BHLD2 ACMI3 ASUM3 AOUT3 ADAC3 AHLD3
+ BCMI3 BSUM3 BOUT3 BHLD3 ACMI4 ASUM4 AOUT4 ADAC4 AHLD4 BCMI4 BSUM4 BOUT4 BHLD4
+ mdac

* ---------------- sub-ADC ----------------
* The low comparator sees the taps swapped, so its OUTN rises below -Vref/4.
xhigh VDD VSS CMPP CMPN TAPP TAPN STROBE UP   UPB comparator
xlow  VDD VSS CMPP CMPN TAPN TAPP STROBE DNB  DN  comparator

* ---------------- estimated wire loads ----------------
cwcmpp  CMPP  VSS 5f
cwcmpn  CMPN  VSS 5f
cwup    UP    VSS 3f
cwdn    DN    VSS 3f
cwdacp  DACP  VSS 10f
cwdacn  DACN  VSS 10f
cwdacz  DACZ  VSS 10f
.ends pincyc_core
