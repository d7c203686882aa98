// Oscillator model
`timescale 1ns / 1fs

module vco (
  input logic       en,
  input logic [3:0] band
);

  import rnm_params::*;

  // Phase in oscillator cycles
  real phase;

  initial phase = 0.0;

  function automatic real frequency(input real vctrl, input real supply);
    if (!en) return 0.0;
    return curve_frequency(band, vctrl) + push * (supply - vdd);
  endfunction

endmodule
