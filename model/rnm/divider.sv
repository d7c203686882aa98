// Divider model with pulse swallowing and retime
`timescale 1ns / 1fs

module divider (
  input  logic [3:0] p,
  input  logic [1:0] s,
  output logic       prescaled,
  output logic       div
);

  import rnm_params::*;

  // Oscillator phase of the next prescaler output edge, and the count within a div period
  logic   div_pulse;
  real    quiet_until;
  real    boundary;
  int     count;
  int     p_loaded;
  int     s_loaded;
  int     swallowed;
  bit     dropping;

  initial begin
    prescaled = 1'b0;
    div = 1'b0;
    div_pulse = 1'b0;
    quiet_until = -1.0;
    boundary = 4.0;
    count = 0;
    p_loaded = 8;
    s_loaded = 0;
    swallowed = 0;
    dropping = 0;
  end

  // Prescaler modulus for the current count: 5 while mc is high
  function automatic int modulus();
    return count < s_loaded ? 5 : 4;
  endfunction

  // Emit the edges that fall between phase_start and phase_end
  task automatic step(input real phase_start, input real phase_end, input real freq);
    real delay;
    while (freq > 0.0 && boundary <= phase_end) begin
      delay = (boundary - phase_start) / freq * 1e9;
      if (delay < 0.0) delay = 0.0;
      prescaled <= #(delay) 1'b1;
      prescaled <= #(delay + 2.0 / freq * 1e9) 1'b0;
      count++;
      if (count >= p_loaded) begin
        if (dropping) begin
          dropping = 0;
          swallowed++;
        end else begin
          div_pulse <= #(delay + div_delay * 1e9) 1'b1;
          div_pulse <= #(delay + div_delay * 1e9 + 0.5e9 / fref) 1'b0;
        end
        count = 0;
        p_loaded = p;
        s_loaded = s;
      end
      boundary = boundary + modulus();
    end
  endtask

  // Pass div edges except those already in flight when the divider was realigned
  always @(posedge div_pulse) begin
    if ($realtime >= quiet_until) begin
      div = 1'b1;
      div <= #(0.5e9 / fref) 1'b0;
    end
  end

  // Restart the period so that the next div edge falls at edge_time. The phase has been
  // integrated up to phase_time; both times are in ns.
  task automatic align(input real phase, input real phase_time, input real freq, input real edge_time);
    count = p_loaded - 1;
    boundary = phase + (edge_time - div_delay * 1e9 - phase_time) * 1e-9 * freq;
    quiet_until = phase_time + div_delay * 1e9 + 1e-3;
  endtask

  // Leave out the next div edge, as a lost count would
  task automatic drop();
    dropping = 1;
  endtask

endmodule
