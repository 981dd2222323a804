// rift_demo: a block written to use every rift12t cell at least once in a
// real routed design. The library has inverters, buffers and flops but no
// NAND/NOR, so the logic is what those can build: a Johnson counter (a
// shift ring with one inverted feedback) and a data pipeline through every
// flop family. The registers written as always blocks are left to yosys
// (dff_1, dffr_1, inv_1); banks, dual-edge flops, the tie and the diode are
// instantiated by name because the mapper cannot pick them. Tap, fill and
// decap cells are placed by the P&R script, clock buffers by CTS.
`default_nettype none
module rift_demo (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] din,
    output wire [3:0] count,
    output wire [3:0] pipe,
    output wire       de_q,
    output wire       der_q,
    output wire       count_n,
    output wire       zero
);
    // Johnson counter with asynchronous clear: mapped onto dffr_1 + inv_1.
    reg [3:0] johnson;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) johnson <= 4'b0000;
        else        johnson <= {johnson[2:0], ~johnson[3]};

    // Input register: mapped onto dff_1.
    reg [3:0] stage_a;
    always @(posedge clk) stage_a <= din;

    wire [3:0] stage_b, stage_c;
    wire [1:0] stage_d, stage_e;
    wire hi, lo;

    rift12t__tie_1   tie     (.HI(hi), .LO(lo));
    (* keep *) rift12t__diode_2 din_ant (.DIODE(din[0]));

    rift12t__dff4_1  bank_b (.CLK(clk), .D0(stage_a[0]), .D1(stage_a[1]), .D2(stage_a[2]), .D3(stage_a[3]),
                             .Q0(stage_b[0]), .Q1(stage_b[1]), .Q2(stage_b[2]), .Q3(stage_b[3]));
    rift12t__dffr4_1 bank_c (.CLK(clk), .D0(stage_b[0]), .D1(stage_b[1]), .D2(stage_b[2]), .D3(stage_b[3]),
                             .Q0(stage_c[0]), .Q1(stage_c[1]), .Q2(stage_c[2]), .Q3(stage_c[3]),
                             .RESET_B(rst_n));
    rift12t__dff2_1  bank_d (.CLK(clk), .D0(stage_c[0]), .D1(stage_c[1]), .Q0(stage_d[0]), .Q1(stage_d[1]));
    // Never cleared: the tie holds its reset high.
    rift12t__dffr2_1 bank_e (.CLK(clk), .D0(stage_d[0]), .D1(stage_d[1]), .Q0(stage_e[0]), .Q1(stage_e[1]),
                             .RESET_B(hi));
    rift12t__dedff_1  de  (.CLK(clk), .D(stage_e[0]), .Q(de_q));
    rift12t__dedffr_1 der (.CLK(clk), .D(stage_e[1]), .Q(der_q), .RESET_B(rst_n));

    rift12t__buf_4 out_count0 (.A(johnson[0]), .X(count[0]));
    rift12t__buf_4 out_count1 (.A(johnson[1]), .X(count[1]));
    rift12t__buf_1 out_count2 (.A(johnson[2]), .X(count[2]));
    rift12t__buf_1 out_count3 (.A(johnson[3]), .X(count[3]));
    rift12t__inv_2 out_count_n (.A(johnson[0]), .Y(count_n));
    assign pipe = {stage_c[3:2], stage_e};
    assign zero = lo;
endmodule
`default_nettype wire
