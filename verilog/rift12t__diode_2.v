// rift12t__diode_2: antenna diode
`ifndef RIFT12T__DIODE_2_V
`define RIFT12T__DIODE_2_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__diode_2 (
      DIODE
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
);
    input wire DIODE;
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
`endif  // RIFT12T__DIODE_2_V
