// rift12t__dedffr_1: dual-edge D flip-flop with active-low asynchronous reset
`ifndef RIFT12T__DEDFFR_1_V
`define RIFT12T__DEDFFR_1_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__dedffr_1 (
      CLK
    , D
    , Q
    , RESET_B
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
);
    input wire CLK;
    input wire D;
    output wire Q;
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

    reg q;
    always @(posedge CLK or negedge CLK or negedge RESET_B)
    if (!RESET_B) q <= 1'b0;
    else q <= D;
    assign Q = q;
endmodule

`default_nettype wire
`endif  // RIFT12T__DEDFFR_1_V
