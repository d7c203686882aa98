// Lock detector model
`timescale 1ns / 1fs

module lockdet (
  input  logic ref_clk,
  input  logic div,
  input  logic up,
  input  logic dn,
  output logic sample
);

  import rnm_params::*;

  logic ref_delayed;
  logic div_delayed;
  logic after_ref;
  logic after_div;

  initial begin
    ref_delayed = 1'b0;
    div_delayed = 1'b0;
    after_ref = 1'b0;
    after_div = 1'b0;
  end

  always @(ref_clk) ref_delayed <= #(lockdet_delay * 1e9) ref_clk;
  always @(div)     div_delayed <= #(lockdet_delay * 1e9) div;

  always @(posedge ref_delayed) after_ref <= up | dn;
  always @(posedge div_delayed) after_div <= up | dn;

  assign sample = after_ref | after_div;

endmodule
