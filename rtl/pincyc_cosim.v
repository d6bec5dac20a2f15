// ----------------------------------------------------------------
// pincyc_cosim.v : pincyc_seq with flat vectors for d_cosim
// ----------------------------------------------------------------
// The shim of ngspice's d_cosim reads each port with an int shift, so every port stays
// within 31 bits. d_cosim lists a vector MSB first, so each vector is filled from its top
// bit down and the node lists in spice/pincyc.spice read in the order of the names below.
module pincyc_cosim (
    input  wire [27:0] in,
    output wire [21:0] controls_a,
    output wire [21:0] controls_b,
    output wire [21:0] controls_c
);

    // Outputs whose reset level is high leave inverted, and spice/pincyc.spice brings them back
    // through inverting bridges, so the all-zero outputs that d_cosim presents before its
    // first event already hold the reset state when the operating point is solved.
    localparam [65:0] RESET_HIGH = 66'h00042e773b9dcee62;

    wire [27:0] ins;
    wire [65:0] outs;
    wire [65:0] levels = outs ^ RESET_HIGH;

    genvar k;
    for (k = 0; k < 28; k = k + 1) begin : input_order
        assign ins[k] = in[27 - k];
    end
    for (k = 0; k < 22; k = k + 1) begin : output_order
        assign controls_a[21 - k] = levels[k];
        assign controls_b[21 - k] = levels[22 + k];
        assign controls_c[21 - k] = levels[44 + k];
    end

    // The two-state model's registers start at zero and act only on edges, so a reset held low from
    // time zero would never reach them. The first rise of clk arms this latch, which gives
    // the held reset its falling edge before the operating point is solved.
    reg  armed;
    wire rst_n = ins[1] | !armed;

    initial armed = 1'b0;

    always @(posedge ins[0])
        armed <= 1'b1;

    // trim words and tmode arrive MSB first
    pincyc_seq seq (
        .clk   (ins[0]),
        .rst_n (rst_n),
        .p1    (ins[2]),
        .p1e   (ins[3]),
        .p2    (ins[4]),
        .p2e   (ins[5]),
        .up    (ins[6]),
        .dn    (ins[7]),
        .trim1 ({ins[8],  ins[9],  ins[10], ins[11], ins[12], ins[13], ins[14], ins[15]}),
        .trim2 ({ins[16], ins[17], ins[18], ins[19], ins[20], ins[21], ins[22], ins[23]}),
        .tmode ({ins[24], ins[25], ins[26], ins[27]}),
        .SIN   (outs[0]),  .ORST  (outs[1]),  .MUXS  (outs[2]),  .BS1   (outs[3]),  .BS0   (outs[4]),
        .ACMI0 (outs[5]),  .ASUM0 (outs[6]),  .AOUT0 (outs[7]),  .ADAC0 (outs[8]),  .AHLD0 (outs[9]),
        .BCMI0 (outs[10]), .BSUM0 (outs[11]), .BOUT0 (outs[12]), .BHLD0 (outs[13]),
        .ACMI1 (outs[14]), .ASUM1 (outs[15]), .AOUT1 (outs[16]), .ADAC1 (outs[17]), .AHLD1 (outs[18]),
        .BCMI1 (outs[19]), .BSUM1 (outs[20]), .BOUT1 (outs[21]), .BHLD1 (outs[22]),
        .ACMI2 (outs[23]), .ASUM2 (outs[24]), .AOUT2 (outs[25]), .ADAC2 (outs[26]), .AHLD2 (outs[27]),
        .BCMI2 (outs[28]), .BSUM2 (outs[29]), .BOUT2 (outs[30]), .BHLD2 (outs[31]),
        .ACMI3 (outs[32]), .ASUM3 (outs[33]), .AOUT3 (outs[34]), .ADAC3 (outs[35]), .AHLD3 (outs[36]),
        .BCMI3 (outs[37]), .BSUM3 (outs[38]), .BOUT3 (outs[39]), .BHLD3 (outs[40]),
        .ACMI4 (outs[41]), .ASUM4 (outs[42]), .AOUT4 (outs[43]), .ADAC4 (outs[44]), .AHLD4 (outs[45]),
        .BCMI4 (outs[46]), .BSUM4 (outs[47]), .BOUT4 (outs[48]), .BHLD4 (outs[49]),
        .DECP  (outs[50]), .DECM  (outs[51]), .DACP  (outs[52]), .DACN  (outs[53]), .DACZ  (outs[54]),
        .dout  ({outs[64], outs[63], outs[62], outs[61], outs[60], outs[59], outs[58], outs[57],
                 outs[56], outs[55]}),
        .drdy  (outs[65])
    );

endmodule
