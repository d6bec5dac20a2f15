// ----------------------------------------------------------------
// pincyc_seq.sv : sequencer, switch gating and redundancy adder
// ----------------------------------------------------------------
module pincyc_seq (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              p1,
    input  logic              p1e,
    input  logic              p2,
    input  logic              p2e,
    input  logic              up,
    input  logic              dn,
    input  logic signed [7:0] trim1,
    input  logic signed [7:0] trim2,
    input  logic        [3:0] tmode,
    output logic              SIN,
    output logic              ORST,
    output logic              MUXS,
    output logic              BS1,
    output logic              BS0,
    output logic              ACMI0, ASUM0, AOUT0, ADAC0, AHLD0, BCMI0, BSUM0, BOUT0, BHLD0,
    output logic              ACMI1, ASUM1, AOUT1, ADAC1, AHLD1, BCMI1, BSUM1, BOUT1, BHLD1,
    output logic              ACMI2, ASUM2, AOUT2, ADAC2, AHLD2, BCMI2, BSUM2, BOUT2, BHLD2,
    output logic              ACMI3, ASUM3, AOUT3, ADAC3, AHLD3, BCMI3, BSUM3, BOUT3, BHLD3,
    output logic              ACMI4, ASUM4, AOUT4, ADAC4, AHLD4, BCMI4, BSUM4, BOUT4, BHLD4,
    output logic              DECP,
    output logic              DECM,
    output logic              DACP,
    output logic              DACN,
    output logic              DACZ,
    output logic        [9:0] dout,
    output logic              drdy
);

    localparam int CLOCKS    = 12;
    localparam int PIECES    = 5;
    localparam int DECISIONS = 11;

    // last amplify cycle of each sub-capacitor (8, 4, 2, 1, 1 units)
    function automatic int last_amplify(input int piece);
        case (piece)
            0:       return 1;
            1:       return 2;
            2:       return 3;
            3:       return 4;
            default: return 10;
        endcase
    endfunction

    // ---------------------------------------------------------------- clock count
    // Every register of the sequence loads at the fall of P2, inside the non-overlap gap, so a
    // select never changes while a phase it gates is high. A reset holds the count at clock 12
    // (R), and its release is synchronised to the same edge.
    logic [1:0] sync_q;
    logic       run;
    logic [3:0] clock_q;
    logic [3:0] clock_next;

    assign run        = sync_q[1];
    assign clock_next = !run ? 4'(CLOCKS) : (clock_q == 4'(CLOCKS)) ? 4'd1 : clock_q + 4'd1;

    always_ff @(negedge p2 or negedge rst_n)
        if (!rst_n) begin
            sync_q  <= 2'b00;
            clock_q <= 4'(CLOCKS);
        end else begin
            sync_q  <= {sync_q[0], 1'b1};
            clock_q <= clock_next;
        end

    // ---------------------------------------------------------------- set selects
    logic              first_q;      // clock 1: S and A1
    logic              final_q;      // clock 10: last amplify cycle
    logic              reset_q;      // clock 11: H11 and the start of R
    logic              idle_q;       // clock 12: R
    logic [PIECES-1:0] amplify_q;    // piece in A and B for the amplify phase
    logic [PIECES-1:0] resample_q;   // piece of A samples the output in H
    logic [PIECES-1:0] feedback_q;   // piece of B stays in feedback past this clock
    logic [PIECES-1:0] left_q;       // piece has left the set

    always_ff @(negedge p2 or negedge rst_n)
        if (!rst_n) begin
            first_q    <= 1'b0;
            final_q    <= 1'b0;
            reset_q    <= 1'b0;
            idle_q     <= 1'b1;
            amplify_q  <= '0;
            resample_q <= '0;
            feedback_q <= '0;
            left_q     <= '1;
            BS1        <= 1'b0;
            BS0        <= 1'b0;
        end else begin
            first_q <= clock_next == 4'd1;
            final_q <= clock_next == 4'(DECISIONS - 1);
            reset_q <= clock_next == 4'(DECISIONS);
            idle_q  <= clock_next == 4'(CLOCKS);
            for (int j = 0; j < PIECES; j++) begin
                amplify_q[j]  <= clock_next >= 4'd1 && clock_next <= 4'(last_amplify(j));
                resample_q[j] <= clock_next >= 4'd2 && clock_next <= 4'(last_amplify(j));
                feedback_q[j] <= clock_next >= 4'd1 && clock_next <  4'(last_amplify(j));
                left_q[j]     <= clock_next >  4'(last_amplify(j));
            end

            // bias: full for cycles 1 and 2, half for 3 and 4, quarter after
            BS1 <= clock_next >= 4'd1 && clock_next <= 4'd2;
            BS0 <= clock_next >= 4'd1 && clock_next <= 4'd4;
        end

    // ---------------------------------------------------------------- held levels
    // A level that must outlast its phase (a left piece's hold switches, B in feedback, the reset
    // window) is kept by a register loaded at the rise of that phase. The phase term covers the
    // register's change, and the level ends only at a phase edge. Every reset value equals the
    // value that the register loads in clock 12, so the release of rst_n needs no synchroniser here.
    logic              reset_early2, reset_early1, reset_late2, reset_late1;
    logic              idle_late;
    logic [PIECES-1:0] held_early;
    logic [PIECES-1:0] hold_late1, hold_late2;
    logic [PIECES-1:0] feedback_early, feedback_late;
    logic              through_early, through_late, last_hold_late;

    always_ff @(posedge p1e or negedge rst_n)
        if (!rst_n) begin
            reset_early1  <= 1'b1;
            held_early    <= '1;
            through_early <= 1'b0;
        end else begin
            reset_early1  <= idle_q;
            held_early    <= left_q;
            through_early <= final_q;
        end

    always_ff @(posedge p1 or negedge rst_n)
        if (!rst_n) begin
            reset_late1  <= 1'b1;
            hold_late1   <= '0;
            through_late <= 1'b0;
        end else begin
            reset_late1  <= idle_q;
            hold_late1   <= left_q & {PIECES{!idle_q}};
            through_late <= final_q;
        end

    always_ff @(posedge p2e or negedge rst_n)
        if (!rst_n) begin
            reset_early2   <= 1'b0;
            feedback_early <= '0;
        end else begin
            reset_early2   <= reset_q;
            feedback_early <= feedback_q;
        end

    always_ff @(posedge p2 or negedge rst_n)
        if (!rst_n) begin
            reset_late2    <= 1'b0;
            idle_late      <= 1'b1;
            hold_late2     <= '0;
            feedback_late  <= '0;
            last_hold_late <= 1'b0;
        end else begin
            reset_late2    <= reset_q;
            idle_late      <= !run;
            hold_late2     <= left_q & {PIECES{!idle_q}};
            feedback_late  <= feedback_q;
            last_hold_late <= reset_q;
        end

    // ---------------------------------------------------------------- switch controls
    // Every phase meets its select in its own two-input AND (phase_and), which synthesis keeps
    // apart, so that each gate gets its clock-gating check. ORs join only gated phases and
    // held levels. R runs from the rise of P2 in clock 11 to the fall of P1E (plates) or P1
    // (outputs) in clock 1.
    logic reset_early, reset_late;
    logic reset_p2e, reset_p2, first_p1e, first_p1;

    phase_and reset_early_gate (.phase(p2e), .select(reset_q), .gated(reset_p2e));
    phase_and reset_late_gate  (.phase(p2),  .select(reset_q), .gated(reset_p2));
    phase_and first_early_gate (.phase(p1e), .select(first_q), .gated(first_p1e));
    phase_and first_late_gate  (.phase(p1),  .select(first_q), .gated(first_p1));

    assign reset_early = reset_p2e | reset_early2 | reset_early1 | first_p1e;
    assign reset_late  = reset_p2  | reset_late2  | reset_late1  | first_p1;

    phase_and sin_gate  (.phase(p1), .select(first_q), .gated(SIN));
    phase_and muxs_gate (.phase(p1), .select(first_q), .gated(MUXS));
    assign ORST = reset_late;

    logic [PIECES-1:0] acmi, asum, aout, adac, ahld, bcmi, bsum, bout, bhld;

    for (genvar j = 0; j < PIECES; j++) begin : piece
        logic amplify_p2e, amplify_p2, resample_p1, sample_p1e, left_p1, left_p2;

        phase_and amplify_early_gate (.phase(p2e), .select(amplify_q[j]), .gated(amplify_p2e));
        phase_and amplify_late_gate  (.phase(p2),  .select(amplify_q[j]), .gated(amplify_p2));
        phase_and resample_gate      (.phase(p1),  .select(resample_q[j]), .gated(resample_p1));
        phase_and sample_gate        (.phase(p1e), .select(first_q | resample_q[j] | left_q[j]),
                                      .gated(sample_p1e));
        phase_and left_p1_gate       (.phase(p1),  .select(left_q[j]), .gated(left_p1));
        phase_and left_p2_gate       (.phase(p2),  .select(left_q[j]), .gated(left_p2));

        assign adac[j] = amplify_p2;
        assign aout[j] = resample_p1;
        assign acmi[j] = sample_p1e | held_early[j];
        assign asum[j] = amplify_p2e | reset_early;
        assign ahld[j] = left_p1 | left_p2 | hold_late1[j] | hold_late2[j] | idle_late;

        if (last_amplify(j) < DECISIONS - 1) begin : shed
            logic plate_p1e;

            phase_and plate_gate (.phase(p1e), .select(first_q | left_q[j]), .gated(plate_p1e));

            assign bsum[j] = amplify_p2e | feedback_early[j] | reset_early;
            assign bout[j] = amplify_p2 | feedback_late[j];
            assign bcmi[j] = plate_p1e | held_early[j];
            assign bhld[j] = ahld[j];
        end else begin : kept
            // the last piece of B stays in feedback through H11 and leaves at the rise of P2
            logic through_p1e, through_p1, last_p2;

            phase_and through_early_gate (.phase(p1e), .select(reset_q), .gated(through_p1e));
            phase_and through_late_gate  (.phase(p1),  .select(reset_q), .gated(through_p1));
            phase_and last_hold_gate     (.phase(p2),  .select(reset_q | idle_q), .gated(last_p2));

            assign bsum[j] = amplify_p2e | feedback_early[j] | through_early | through_p1e | reset_early;
            assign bout[j] = amplify_p2 | feedback_late[j] | through_late | through_p1;
            assign bcmi[j] = reset_early;
            assign bhld[j] = last_p2 | last_hold_late | idle_late;
        end
    end

    assign {ACMI0, ASUM0, AOUT0, ADAC0, AHLD0, BCMI0, BSUM0, BOUT0, BHLD0} =
           {acmi[0], asum[0], aout[0], adac[0], ahld[0], bcmi[0], bsum[0], bout[0], bhld[0]};
    assign {ACMI1, ASUM1, AOUT1, ADAC1, AHLD1, BCMI1, BSUM1, BOUT1, BHLD1} =
           {acmi[1], asum[1], aout[1], adac[1], ahld[1], bcmi[1], bsum[1], bout[1], bhld[1]};
    assign {ACMI2, ASUM2, AOUT2, ADAC2, AHLD2, BCMI2, BSUM2, BOUT2, BHLD2} =
           {acmi[2], asum[2], aout[2], adac[2], ahld[2], bcmi[2], bsum[2], bout[2], bhld[2]};
    assign {ACMI3, ASUM3, AOUT3, ADAC3, AHLD3, BCMI3, BSUM3, BOUT3, BHLD3} =
           {acmi[3], asum[3], aout[3], adac[3], ahld[3], bcmi[3], bsum[3], bout[3], bhld[3]};
    assign {ACMI4, ASUM4, AOUT4, ADAC4, AHLD4, BCMI4, BSUM4, BOUT4, BHLD4} =
           {acmi[4], asum[4], aout[4], adac[4], ahld[4], bcmi[4], bsum[4], bout[4], bhld[4]};

    // ---------------------------------------------------------------- trim mode
    // tmode[3:2] selects the forced cycle (1 or 2, other codes force none) and tmode[1:0] is the
    // forced decision in two's complement (2'b10 forces 0). tmode and both trim words are taken
    // once per conversion, at the fall of P2 that starts clock 1.
    logic              [3:0] mode_q, mode_next;
    logic signed       [7:0] trim1_q, trim2_q;
    logic                    force_next;
    logic                    force_en, force1, force0;

    assign mode_next  = (clock_next == 4'd1) ? tmode : mode_q;
    assign force_next = (clock_next == 4'd1 && mode_next[3:2] == 2'd1)
                     || (clock_next == 4'd2 && mode_next[3:2] == 2'd2);

    always_ff @(negedge p2 or negedge rst_n)
        if (!rst_n) begin
            mode_q   <= '0;
            trim1_q  <= '0;
            trim2_q  <= '0;
            force_en <= 1'b0;
            force1   <= 1'b0;
            force0   <= 1'b0;
        end else begin
            mode_q   <= mode_next;
            if (clock_next == 4'd1) begin
                trim1_q <= trim1;
                trim2_q <= trim2;
            end
            force_en <= force_next;
            force1   <= force_next && mode_next[1:0] == 2'b01;
            force0   <= force_next && mode_next[1:0] == 2'b11;
        end

    // ---------------------------------------------------------------- decision register
    // The comparators are read at the fall of CLK, 60 ns or more after the latest strobe. One
    // register feeds the DAC selects and the adder, so the two never see different decisions.
    // A comparator still unresolved then reads as its inner level, which gives dk = 0.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            DECP <= 1'b0;
            DECM <= 1'b0;
        end else begin
            DECP <= force_en ? force1 : up;
            DECM <= force_en ? force0 : dn;
        end

    // DAC selects inside P2; both bits set selects VCM
    phase_and dacp_gate (.phase(p2), .select(DECP & !DECM), .gated(DACP));
    phase_and dacn_gate (.phase(p2), .select(DECM & !DECP), .gated(DACN));
    assign DACZ = !(DACP | DACN);

    // ---------------------------------------------------------------- redundancy adder
    // The sum is kept in 1/16 LSB, so W1 = 4096 + trim1 and W2 = 2048 + trim2. Each decision is
    // read at the fall of P2 of its own clock, from the register that also drives the DAC.
    // Both bits set gives 0, as the DAC decodes it.
    logic signed [15:0] sum_q, sum_base, weight;
    logic               done_q;

    always_comb begin
        case (clock_q)
            4'd1:    weight = 16'sd4096 + 16'(trim1_q);
            4'd2:    weight = 16'sd2048 + 16'(trim2_q);
            default: weight = (clock_q <= 4'(DECISIONS)) ? 16'sd1 <<< (4'd13 - clock_q) : 16'sd0;
        endcase
        sum_base = (clock_q == 4'd1) ? 16'sd8192 : sum_q;
    end

    always_ff @(negedge p2 or negedge rst_n)
        if (!rst_n) begin
            sum_q  <= '0;
            done_q <= 1'b0;
        end else begin
            if (clock_q >= 4'd1 && clock_q <= 4'(DECISIONS))
                sum_q <= (DECP & !DECM) ? sum_base + weight
                       : (DECM & !DECP) ? sum_base - weight
                       :                  sum_base;
            done_q <= run && clock_q == 4'(DECISIONS);
        end

    // floor(sum + 1/2), clipped to 0..1023
    logic signed [15:0] rounded;
    logic        [9:0]  code;

    assign rounded = (sum_q + 16'sd8) >>> 4;
    assign code    = (rounded < 0) ? 10'd0 : (rounded > 16'sd1023) ? 10'd1023 : rounded[9:0];

    // The code leaves at the fall of CLK in clock 12, half a period after its last decision, and
    // drdy stays high for one period around the rise of CLK that starts the next conversion.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            dout <= '0;
            drdy <= 1'b0;
        end else begin
            drdy <= done_q;
            if (done_q)
                dout <= code;
        end

endmodule


// ---------------------------------------------------------------- phase gate
(* keep_hierarchy *)
module phase_and (
    input  logic phase,
    input  logic select,
    output logic gated
);

    assign gated = phase & select;

endmodule

