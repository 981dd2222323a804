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

// rift12t__fill_1: filler (rails, wells and implants only)
`ifndef RIFT12T__FILL_1_V
`define RIFT12T__FILL_1_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__fill_1 (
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
`endif  // RIFT12T__FILL_1_V

// rift12t__fill_2: filler (rails, wells and implants only)
`ifndef RIFT12T__FILL_2_V
`define RIFT12T__FILL_2_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__fill_2 (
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
`endif  // RIFT12T__FILL_2_V

// rift12t__decap_4: decoupling capacitance
`ifndef RIFT12T__DECAP_4_V
`define RIFT12T__DECAP_4_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__decap_4 (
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
`endif  // RIFT12T__DECAP_4_V

// rift12t__decap_8: decoupling capacitance
`ifndef RIFT12T__DECAP_8_V
`define RIFT12T__DECAP_8_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__decap_8 (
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
`endif  // RIFT12T__DECAP_8_V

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

// rift12t__inv_1: Y = !A
`ifndef RIFT12T__INV_1_V
`define RIFT12T__INV_1_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__inv_1 (
      A
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Y
);
    input wire A;
    output wire Y;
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

    assign Y = ~A;
endmodule

`default_nettype wire
`endif  // RIFT12T__INV_1_V

// rift12t__inv_2: Y = !A
`ifndef RIFT12T__INV_2_V
`define RIFT12T__INV_2_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__inv_2 (
      A
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , Y
);
    input wire A;
    output wire Y;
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

    assign Y = ~A;
endmodule

`default_nettype wire
`endif  // RIFT12T__INV_2_V

// rift12t__buf_1: X = A
`ifndef RIFT12T__BUF_1_V
`define RIFT12T__BUF_1_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__buf_1 (
      A
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , X
);
    input wire A;
    output wire X;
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

    assign X = A;
endmodule

`default_nettype wire
`endif  // RIFT12T__BUF_1_V

// rift12t__buf_4: X = A
`ifndef RIFT12T__BUF_4_V
`define RIFT12T__BUF_4_V

`timescale 1ns / 1ps
`default_nettype none

module rift12t__buf_4 (
      A
`ifdef USE_POWER_PINS
    , VGND
    , VNB
    , VPB
    , VPWR
`endif
    , X
);
    input wire A;
    output wire X;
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

    assign X = A;
endmodule

`default_nettype wire
`endif  // RIFT12T__BUF_4_V
