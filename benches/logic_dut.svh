// ----------------------------------------------------------------
// logic_dut.svh : pincyc_seq and its list of outputs
// ----------------------------------------------------------------
    wire SIN, ORST, MUXS, BS1, BS0, DECP, DECM, DACP, DACN, DACZ, drdy;
    wire [9:0] dout;
    wire ACMI0, ASUM0, AOUT0, ADAC0, AHLD0, BCMI0, BSUM0, BOUT0, BHLD0;
    wire ACMI1, ASUM1, AOUT1, ADAC1, AHLD1, BCMI1, BSUM1, BOUT1, BHLD1;
    wire ACMI2, ASUM2, AOUT2, ADAC2, AHLD2, BCMI2, BSUM2, BOUT2, BHLD2;
    wire ACMI3, ASUM3, AOUT3, ADAC3, AHLD3, BCMI3, BSUM3, BOUT3, BHLD3;
    wire ACMI4, ASUM4, AOUT4, ADAC4, AHLD4, BCMI4, BSUM4, BOUT4, BHLD4;

    pincyc_seq dut (.*);

    `define NAMES {"SIN ORST MUXS BS1 BS0 ", \
        "ACMI0 ASUM0 AOUT0 ADAC0 AHLD0 BCMI0 BSUM0 BOUT0 BHLD0 ", \
        "ACMI1 ASUM1 AOUT1 ADAC1 AHLD1 BCMI1 BSUM1 BOUT1 BHLD1 ", \
        "ACMI2 ASUM2 AOUT2 ADAC2 AHLD2 BCMI2 BSUM2 BOUT2 BHLD2 ", \
        "ACMI3 ASUM3 AOUT3 ADAC3 AHLD3 BCMI3 BSUM3 BOUT3 BHLD3 ", \
        "ACMI4 ASUM4 AOUT4 ADAC4 AHLD4 BCMI4 BSUM4 BOUT4 BHLD4 ", \
        "DECP DECM DACP DACN DACZ"}

    // every control and decision output, in the order of the model's sequencer
    function automatic logic [54:0] controls();
        return {SIN, ORST, MUXS, BS1, BS0,
                ACMI0, ASUM0, AOUT0, ADAC0, AHLD0, BCMI0, BSUM0, BOUT0, BHLD0,
                ACMI1, ASUM1, AOUT1, ADAC1, AHLD1, BCMI1, BSUM1, BOUT1, BHLD1,
                ACMI2, ASUM2, AOUT2, ADAC2, AHLD2, BCMI2, BSUM2, BOUT2, BHLD2,
                ACMI3, ASUM3, AOUT3, ADAC3, AHLD3, BCMI3, BSUM3, BOUT3, BHLD3,
                ACMI4, ASUM4, AOUT4, ADAC4, AHLD4, BCMI4, BSUM4, BOUT4, BHLD4,
                DECP, DECM, DACP, DACN, DACZ};
    endfunction
