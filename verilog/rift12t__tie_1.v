// rift12t__tie_1: HI = 1, LO = 0
`ifndef RIFT12T__TIE_1_V
`define RIFT12T__TIE_1_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__tie_1 (
      HI
    , LO
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
);
    output wire HI;
    output wire LO;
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

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule

`default_nettype wire
`endif  // RIFT12T__TIE_1_V
