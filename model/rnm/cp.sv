// Charge pump model
`timescale 1ns / 1fs

module cp (
  input  logic       up,
  input  logic       dn,
  input  logic [2:0] code
);

  import rnm_params::*;

  localparam int MAX_CHANGES = 64;

  // Current at the start of the step and each change within it (times in s)
  real start_current;
  real current;
  real change_time [0:MAX_CHANGES-1];
  real change_current [0:MAX_CHANGES-1];
  int  changes;

  initial begin
    start_current = 0.0;
    current = 0.0;
    changes = 0;
  end

  function automatic real output_current();
    real source;
    real sink;
    source = up ? icp_unit * (code + 1) : 0.0;
    sink   = dn ? icp_unit * (code + 1) * (1.0 + icp_mismatch) : 0.0;
    return source - sink + icp_leak;
  endfunction

  // Record each change of the current
  always @(up, dn, code) begin
    current = output_current();
    if (changes == MAX_CHANGES) $fatal(1, "cp: more than %0d current changes in one step", MAX_CHANGES);
    change_time[changes] = $realtime * 1e-9;
    change_current[changes] = current;
    changes++;
  end

  // True when the current changed or flowed during the step
  function automatic bit active();
    return changes > 0 || start_current != icp_leak;
  endfunction

  // Charge delivered between two times within the step (s)
  function automatic real charge(input real from, input real to);
    real total;
    real level;
    real moment;
    real last;
    total = 0.0;
    level = start_current;
    last = from;
    for (int i = 0; i < changes; i++) begin
      moment = change_time[i];
      if (moment > last) begin
        total = total + level * ((moment < to ? moment : to) - last);
        last = moment < to ? moment : to;
      end
      level = change_current[i];
    end
    if (to > last) total = total + level * (to - last);
    return total;
  endfunction

  // Start the next step from the present current
  task automatic next_step();
    current = output_current();
    start_current = current;
    changes = 0;
  endtask

endmodule
