// Phase-frequency detector model
`timescale 1ns / 1fs

module pfd (
  input  logic ref_clk,
  input  logic div,
  input  logic en,
  output logic up,
  output logic dn
);

  import rnm_params::*;

  logic resetting;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    resetting = 1'b0;
  end

  always @(posedge ref_clk) if (en && !resetting) up = 1'b1;
  always @(posedge div)     if (en && !resetting) dn = 1'b1;

  // Clear both a reset-path delay after the second edge, which sets the overlap
  always @(up, dn) begin
    if (up && dn && !resetting) begin
      resetting = 1'b1;
      resetting <= #(overlap * 1e9) 1'b0;
    end
  end

  always @(negedge resetting) begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(negedge en) begin
    up = 1'b0;
    dn = 1'b0;
  end

endmodule
