// ----------------------------------------------------------------
// logic_tb.sv : pincyc_seq conversions from a vector file
// ----------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

    // ---------------------------------------------------------------- bench phases
    // 1.2 MHz CLK with the phase edges of benches/phases.py: phases start 5 ns after a CLK edge
    // and end 5 ns (P1, P2) or 10 ns (P1E, P2E) before the next one.
    localparam real PERIOD_NS = 2500.0 / 3.0;
    localparam real HALF_NS   = PERIOD_NS / 2.0;
    localparam int  CLOCKS    = 12;
    localparam int  DECISIONS = 11;
    localparam int  RESET_CLOCKS = 3;

    // rst_n rises at the fall of CLK in the last reset clock. Two falls of P2 pass it through the
    // synchroniser, a clock 12 follows, and then clock 1 of the first conversion.
    localparam int  FIRST_CLOCK = RESET_CLOCKS + 2;

    logic clk = 1'b0, p1 = 1'b0, p1e = 1'b0, p2 = 1'b0, p2e = 1'b0;
    logic rst_n = 1'b1;
    logic up = 1'b0, dn = 1'b0;
    logic signed [7:0] trim1 = '0, trim2 = '0;
    logic [3:0] tmode = '0;

    `include "logic_dut.svh"

    // ---------------------------------------------------------------- vectors
    localparam int MOST = 200000;

    int         count;
    logic [3:0] modes [MOST];
    logic       watched [MOST];
    int         trims1 [MOST];
    int         trims2 [MOST];
    int         decisions [MOST * DECISIONS];

    task automatic read_vectors(input string path);
        int handle, found, mode, first, second, watch;
        int d [DECISIONS];
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("error cannot open %s", path);
            $finish;
        end
        count = 0;
        while (!$feof(handle) && count < MOST) begin
            found = $fscanf(handle, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n", watch, mode, first, second,
                            d[0], d[1], d[2], d[3], d[4], d[5], d[6], d[7], d[8], d[9], d[10]);
            if (found == 4 + DECISIONS) begin
                watched[count] = watch != 0;
                modes[count]  = 4'(mode);
                trims1[count] = first;
                trims2[count] = second;
                for (int k = 0; k < DECISIONS; k++)
                    decisions[count * DECISIONS + k] = d[k];
                count++;
            end else if (found > 0) begin
                $display("error vector %0d has %0d fields", count, found);
                $finish;
            end
        end
        $fclose(handle);
    endtask

    task automatic apply_setting(input int index);
        tmode = modes[index];
        trim1 = 8'(trims1[index]);
        trim2 = 8'(trims2[index]);
    endtask


    int conversion, clock;

    // Levels are printed for the watched conversions only, to keep the output short. Conversion -1
    // stands for the clocks before the first one, which must hold the levels of R.
    task automatic sample(input int state);
        if (conversion < 0 || (conversion < count && watched[conversion]))
            $display("L %0d %0d %0d %b", conversion, clock, state, controls());
    endtask

    // ---------------------------------------------------------------- run
    int tick;

    initial begin
        string path;
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("error no +vectors");
            $finish;
        end
        read_vectors(path);
        $display("names %s", `NAMES);
        $display("vectors %0d", count);
        if (count > 0)
            apply_setting(0);
        #1.0 rst_n = 1'b0;

        for (tick = 0; tick < FIRST_CLOCK + CLOCKS * count + 1; tick++) begin
            conversion = tick >= FIRST_CLOCK ? (tick - FIRST_CLOCK) / CLOCKS : -1;
            clock      = tick >= FIRST_CLOCK ? (tick - FIRST_CLOCK) % CLOCKS + 1 : 0;

            // CLK rises: comparator outputs of this clock (2 sets both), and the setting of the
            // next conversion
            clk = 1'b1;
            if (clock >= 1 && clock <= DECISIONS && conversion < count) begin
                up = decisions[conversion * DECISIONS + clock - 1] == 1 || decisions[conversion * DECISIONS + clock - 1] == 2;
                dn = decisions[conversion * DECISIONS + clock - 1] == -1 || decisions[conversion * DECISIONS + clock - 1] == 2;
            end else begin
                up = 1'b0;
                dn = 1'b0;
            end
            if (clock == CLOCKS && conversion + 1 < count)
                apply_setting(conversion + 1);
            if (clock == 1 && conversion >= 1)
                $display("C %0d %b %0d", conversion - 1, drdy, dout);
            if (clock == 6)
                $display("R %0d %b", conversion, drdy);

            #4.0             sample(0);
            #1.0             {p1, p1e} = 2'b11;
            #(HALF_NS / 2 - 5.0)  sample(1);
            #(HALF_NS / 2 - 5.0)  p1e = 1'b0;
            #3.0             sample(2);
            #2.0             p1 = 1'b0;
            #5.0             clk = 1'b0;
            if (tick == RESET_CLOCKS - 1)
                rst_n = 1'b1;
            #1.0             sample(3);
            #4.0             {p2, p2e} = 2'b11;
            #(HALF_NS / 2 - 5.0)  sample(4);
            #(HALF_NS / 2 - 5.0)  p2e = 1'b0;
            #3.0             sample(5);
            #2.0             p2 = 1'b0;
            #5.0;
        end
        $display("end");
        $finish;
    end

endmodule
