// Gated frequency counter model
`timescale 1ns / 1fs

module fcount (
  input  logic        clk,
  input  logic        gate,
  input  logic        clear,
  output logic [10:0] q
);

  // Ripple settling time of the eleven stages (ns)
  localparam real RIPPLE = 0.6;

  initial q = 11'd0;

  always @(posedge clk or posedge clear) begin
    if (clear)     q <= 11'd0;
    else if (gate) q <= #(RIPPLE) q + 11'd1;
  end

endmodule
