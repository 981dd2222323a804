// 8-bit Johnson counter: a shift register whose last stage is fed back
// inverted into the first; async active-low reset clears every stage.
// Needs only flip-flops with reset and one inverter, which rift12t has.
module rift_shift (
  input  wire       clk,
  input  wire       rst_n,
  output wire [7:0] q
);
  reg [7:0] r;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) r <= 8'b0;
    else        r <= {r[6:0], ~r[7]};
  assign q = r;
endmodule
