// Charge pump model
`timescale 1ns / 1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  logic [2:0] code
);

  import rnm_params::*;

  // Both sources lose their current linearly within this margin of a rail
  localparam real COMPLIANCE = 0.15;

  real vout;
  real current;
  real charge;
  real last_time;

  initial begin
    vout = 0.0;
    current = 0.0;
    charge = 0.0;
    last_time = 0.0;
  end

  function automatic real limit(input real headroom);
    if (headroom <= 0.0) return 0.0;
    if (headroom >= COMPLIANCE) return 1.0;
    return headroom / COMPLIANCE;
  endfunction

  function automatic real output_current();
    real source;
    real sink;
    source = up ? icp_unit * (code + 1) * limit(vdd - vout) : 0.0;
    sink   = dn ? icp_unit * (code + 1) * (1.0 + icp_mismatch) * limit(vout) : 0.0;
    return source - sink + icp_leak;
  endfunction

  // Integrate the current up to now, then take the new one
  task automatic settle();
    real now;
    now = $realtime * 1e-9;
    charge = charge + current * (now - last_time);
    last_time = now;
    current = output_current();
  endtask

  always @(up, dn, code) settle();

  // Hand over the charge delivered since the last call
  task automatic take(input real voltage, output real delivered);
    settle();
    delivered = charge;
    charge = 0.0;
    vout = voltage;
    current = output_current();
  endtask

endmodule
