// rift12t__tap_1: well and substrate tap
`ifndef RIFT12T__TAP_1_V
`define RIFT12T__TAP_1_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__tap_1 (
`ifdef USE_POWER_PINS
      VGND
    , VNB
    , VPB
    , VPWR
`endif
);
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
endmodule

`default_nettype wire
`endif  // RIFT12T__TAP_1_V
