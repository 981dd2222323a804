// rift12t__dffr2_1: 2-bit bank: positive-edge D flip-flop with active-low asynchronous resets, one clock driver
`ifndef RIFT12T__DFFR2_1_V
`define RIFT12T__DFFR2_1_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__dffr2_1 (
      CLK
    , D0
    , D1
    , Q0
    , Q1
    , RESET_B
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
);
    input wire CLK;
    input wire D0;
    input wire D1;
    output wire Q0;
    output wire Q1;
    input wire RESET_B;
`ifdef USE_POWER_PINS
    inout wire VGND;
    inout wire VNB;
    inout wire VPB;
    inout wire VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    reg [1:0] q;
    always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) q <= 2'b0;
    else q <= {D1, D0};
    assign {Q1, Q0} = q;
endmodule

`default_nettype wire
`endif  // RIFT12T__DFFR2_1_V
