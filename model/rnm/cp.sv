// Charge pump model
`timescale 1ns / 1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  logic [2:0] code
);

  import rnm_params::*;

  real current;
  real charge;
  real last_time;

  initial begin
    current = 0.0;
    charge = 0.0;
    last_time = 0.0;
  end

  function automatic real output_current();
    real source;
    real sink;
    source = up ? icp_unit * (code + 1) : 0.0;
    sink   = dn ? icp_unit * (code + 1) * (1.0 + icp_mismatch) : 0.0;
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
  task automatic take(output real delivered);
    settle();
    delivered = charge;
    charge = 0.0;
  endtask

endmodule
