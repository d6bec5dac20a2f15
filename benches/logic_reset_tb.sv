// ----------------------------------------------------------------
// logic_reset_tb.sv : pincyc_seq outputs through and after reset
// ----------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD_NS = 2500.0 / 3.0;
    localparam real HALF_NS   = PERIOD_NS / 2.0;
    localparam int  CLOCKS    = 12;
    localparam int  STATES    = 6;
    localparam int  DECISIONS = 11;

    // The first conversion starts after the third fall of P2 that follows the release.
    localparam int  RELEASE_FALLS = 3;

    // every input starts unknown, the phases too
    logic clk, p1, p1e, p2, p2e, rst_n, up, dn;
    logic signed [7:0] trim1, trim2;
    logic [3:0] tmode;

    `include "logic_dut.svh"

    function automatic logic [65:0] outputs();
        return {controls(), dout, drdy};
    endfunction

    // ---------------------------------------------------------------- samples
    // W lines must hold the reset values: from the assertion of rst_n until the selects of
    // clock 1 load. U lines, in the conversions, must only be known.
    bit window = 1'b0;
    int falls = 0;
    int pulse_state = -1;
    int pulses = 0;

    task automatic sample(input int state);
        if (state == pulse_state) begin
            // a short pulse between phase edges, with the comparators unresolved from here on
            {up, dn} = 2'b00;
            rst_n = 1'b0;
            window = 1'b1;
            #0.5 $display("W %b", outputs());
            rst_n = 1'b1;
            falls = 0;
            pulse_state = -1;
            pulses++;
            #0.5;
        end
        $display("%s %b", window ? "W" : "U", outputs());
    endtask

    // one clock; decision sets the comparators at the rise of CLK (2 sets both, 3 leaves them)
    task automatic one_clock(input logic phases_known, input int decision);
        clk = 1'b1;
        if (decision != 3 && !window) begin
            up = decision == 1 || decision == 2;
            dn = decision == -1 || decision == 2;
        end
        #4.0 sample(0);
        if (phases_known) {p1, p1e} = 2'b11;
        #(HALF_NS / 2 - 4.0) sample(1);
        #(HALF_NS / 2 - 10.0) if (phases_known) p1e = 1'b0;
        #3.0 sample(2);
        #2.0 if (phases_known) p1 = 1'b0;
        #5.0 clk = 1'b0;
        #1.0 sample(3);
        #4.0 if (phases_known) {p2, p2e} = 2'b11;
        #(HALF_NS / 2 - 5.0) sample(4);
        #(HALF_NS / 2 - 5.0) if (phases_known) p2e = 1'b0;
        #3.0 sample(5);
        #2.0 if (phases_known) p2 = 1'b0;
        falls++;
        if (window && falls == RELEASE_FALLS)
            window = 1'b0;
        #5.0;
    endtask

    function automatic int decision_of(input int clock, input int shift);
        case ((clock + shift) % 4)
            0:       return clock <= DECISIONS ? 1 : 0;
            1:       return clock <= DECISIONS ? -1 : 0;
            2:       return clock <= DECISIONS ? 2 : 0;
            default: return 0;
        endcase
    endfunction

    initial begin
        // unknown state, then reset with the phases still unknown
        #100.0 rst_n = 1'b0;
        window = 1'b1;
        #1.0 sample(STATES);
        one_clock(1'b0, 3);

        // phases start under reset
        {p1, p1e, p2, p2e} = 4'b0000;
        repeat (3) one_clock(1'b1, 3);

        // Release with known settings and unresolved comparators, then one conversion. The
        // settings force cycle 2 to -1 and carry both trim words, so that every register of
        // the sequencer holds a value other than its reset value somewhere in a conversion.
        {up, dn} = 2'b00;
        trim1 = 8'sd37;
        trim2 = -8'sd21;
        tmode = 4'b1011;
        rst_n = 1'b1;
        falls = 0;
        while (window) one_clock(1'b1, 0);
        for (int clock = 1; clock <= CLOCKS; clock++)
            one_clock(1'b1, decision_of(clock, 0));

        // a reset pulse in every phase state of every clock, each in its own conversion
        for (int clock = 1; clock <= CLOCKS; clock++)
            for (int state = 0; state < STATES; state++) begin
                for (int earlier = 1; earlier < clock; earlier++)
                    one_clock(1'b1, decision_of(earlier, state));
                pulse_state = state;
                one_clock(1'b1, decision_of(clock, state));
                while (window) one_clock(1'b1, 0);
            end

        $display("names %s dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy", `NAMES);
        $display("pulses %0d", pulses);
        $display("end");
        $finish;
    end

endmodule
