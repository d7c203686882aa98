// Divider model with pulse swallowing, retime and hold
`timescale 1ns / 1fs

module divider (
  input  logic [3:0] p,
  input  logic [1:0] s,
  input  logic       hold,
  output logic       prescaled,
  output logic       div
);

  import rnm_params::*;

  // Oscillator phase of the next prescaler output edge, and the count within a div period
  logic   div_pulse;
  real    boundary;
  real    release_ns;
  int     count;
  int     p_loaded;
  int     s_loaded;
  int     swallowed;
  bit     dropping;
  bit     restarting;

  initial begin
    prescaled = 1'b0;
    div = 1'b0;
    div_pulse = 1'b0;
    boundary = 4.0;
    release_ns = 0.0;
    count = 0;
    p_loaded = 8;
    s_loaded = 0;
    swallowed = 0;
    dropping = 0;
    restarting = 0;
  end

  // Prescaler modulus after a given count: 5 while mc is high
  function automatic int modulus_at(input int counted);
    return counted < s_loaded ? 5 : 4;
  endfunction

  // The held counter's first div edge falls N oscillator cycles and restart_latency after the
  // release. Prescaler edges that would have come before the release are skipped, which a
  // negative latency (divider early) needs.
  task automatic restart(input real phase_start, input real freq);
    real first;
    real mark;
    int  counted;
    real phase;
    phase = phase_start + (release_ns - $realtime) * 1e-9 * freq;
    p_loaded = p;
    s_loaded = s;
    first = phase + 4 * p_loaded + s_loaded + (restart_latency - div_delay) * freq;
    mark = first - (4 * p_loaded + s_loaded);
    counted = 0;
    while (counted < p_loaded - 1 && mark + modulus_at(counted) <= phase) begin
      mark = mark + modulus_at(counted);
      counted++;
    end
    count = counted;
    boundary = mark + modulus_at(counted);
    dropping = 0;
  endtask

  // Emit the edges that fall between phase_start and phase_end. While held the prescaler runs on
  // by 4 and the count stays at zero.
  task automatic step(input real phase_start, input real phase_end, input real freq);
    real delay;
    if (restarting && !hold) begin
      restarting = 0;
      restart(phase_start, freq);
    end
    while (freq > 0.0 && boundary <= phase_end) begin
      delay = (boundary - phase_start) / freq * 1e9;
      if (delay < 0.0) delay = 0.0;
      prescaled <= #(delay) 1'b1;
      prescaled <= #(delay + 2.0 / freq * 1e9) 1'b0;
      if (hold) begin
        count = 0;
      end else begin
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
      end
      boundary = boundary + (hold ? 4 : modulus_at(count));
    end
  endtask

  always @(posedge hold) restarting = 0;

  always @(negedge hold) begin
    release_ns = $realtime;
    restarting = 1;
  end

  // Pass no div edge while held
  always @(posedge div_pulse) begin
    if (!hold) begin
      div = 1'b1;
      div <= #(0.5e9 / fref) 1'b0;
    end
  end

  // Leave out the next div edge, as a lost count would
  task automatic drop();
    dropping = 1;
  endtask

endmodule
