// ----------------------------------------------------------------
// logic_reset_tb.sv : pincyc_seq outputs after reset from unknown state
// ----------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD_NS = 2500.0 / 3.0;
    localparam real HALF_NS   = PERIOD_NS / 2.0;
    localparam int  OUTPUTS   = 64;

    // every input starts unknown, the phases too
    logic clk, p1, p1e, p2, p2e, rst_n, up, down, decp, decm;
    logic signed [7:0] trim1, trim2;
    logic [3:0] tmode;

    `include "logic_dut.svh"

    function automatic logic [OUTPUTS-1:0] outputs();
        return {controls(), dout, drdy};
    endfunction

    // ---------------------------------------------------------------- unknown bits
    // A bit counts once, however often it is seen unknown after reset.
    logic [OUTPUTS-1:0] unknown = '0;
    int samples = 0;

    task automatic sample();
        logic [OUTPUTS-1:0] found;
        found = outputs();
        for (int i = 0; i < OUTPUTS; i++)
            if ($isunknown(found[i]))
                unknown[i] = 1'b1;
        samples++;
    endtask

    task automatic one_clock(input logic phases_known);
        clk = 1'b1;
        #4.0 sample();
        if (phases_known) {p1, p1e} = 2'b11;
        #(HALF_NS / 2 - 4.0) sample();
        #(HALF_NS / 2 - 10.0) if (phases_known) p1e = 1'b0;
        #3.0 sample();
        #2.0 if (phases_known) p1 = 1'b0;
        #5.0 clk = 1'b0;
        sample();
        #5.0 if (phases_known) {p2, p2e} = 2'b11;
        #(HALF_NS / 2 - 5.0) sample();
        #(HALF_NS / 2 - 5.0) if (phases_known) p2e = 1'b0;
        #3.0 sample();
        #2.0 if (phases_known) p2 = 1'b0;
        #5.0;
    endtask

    initial begin
        string names;

        // unknown state, then reset with the phases still unknown
        #100.0 rst_n = 1'b0;
        #1.0 sample();
        one_clock(1'b0);

        // phases start under reset
        {p1, p1e, p2, p2e} = 4'b0000;
        repeat (3) one_clock(1'b1);

        // release with known settings and unresolved comparators, then two conversions
        {up, down} = 2'b00;
        {trim1, trim2, tmode} = '0;
        rst_n = 1'b1;
        repeat (2 + 2 * 12 + 2) one_clock(1'b1);

        names = "SIN ORST MUXS BS1 BS0 ACMI0 ASUM0 AOUT0 ADAC0 AHLD0 BCMI0 BSUM0 BOUT0 BHLD0 ACMI1 ASUM1 AOUT1 ADAC1 AHLD1 BCMI1 BSUM1 BOUT1 BHLD1 ACMI2 ASUM2 AOUT2 ADAC2 AHLD2 BCMI2 BSUM2 BOUT2 BHLD2 ACMI3 ASUM3 AOUT3 ADAC3 AHLD3 BCMI3 BSUM3 BOUT3 BHLD3 ACMI4 ASUM4 AOUT4 ADAC4 AHLD4 BCMI4 BSUM4 BOUT4 BHLD4 FORCE_EN FORCE1 FORCE0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy";
        $display("names %s", names);
        $display("unknown %b", unknown);
        $display("samples %0d", samples);
        $display("end");
        $finish;
    end

endmodule
