// Loop of real-number models around the logic
`timescale 1ns / 1fs

module pll_loop;

  import rnm_params::*;

  // Settling band of the phase error for lock_time (ps)
  localparam real SETTLED_PS = 50.0;

  logic        ref_clk;
  logic        rst_n;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;

  logic        en;
  logic [3:0]  band;
  logic [3:0]  p;
  logic [1:0]  s;
  logic [2:0]  code;
  logic        preset;
  logic [1:0]  presel;
  logic        pfd_en;
  logic        fcount_gate;
  logic        fcount_clear;
  logic        locked;
  logic [3:0]  state;

  logic        pfd_up;
  logic        pfd_dn;
  logic        sample;
  logic        prescaled;
  logic        div;
  logic        div_copy;
  logic [10:0] fcount_q;

  real  step_ns;
  real  phase_time_ns;
  real  frequency_now;
  real  period_ns;
  real  ref_shift_ns;
  real  ripple_pp;
  real  ripple_hz;
  bit   running;

  real  phase_error_ps;
  real  last_ref_ns;
  int   div_edges;
  real  locked_since_ns;
  real  settled_since_ns;
  int   trace_fd;

  bit   copy_drop_pending;
  bit   copy_masked;

  pll_logic logic_block (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .div          (div_copy),
    .sample       (sample),
    .fcount_q     (fcount_q),
    .en           (en),
    .band         (band),
    .p            (p),
    .s            (s),
    .code         (code),
    .preset       (preset),
    .presel       (presel),
    .pfd_en       (pfd_en),
    .fcount_gate  (fcount_gate),
    .fcount_clear (fcount_clear),
    .locked       (locked),
    .state        (state)
  );

  pfd detector (
    .ref_clk (ref_clk),
    .div     (div),
    .en      (pfd_en),
    .up      (pfd_up),
    .dn      (pfd_dn)
  );

  // The PFD's up drives the pump's down input and its dn the pump's up input
  cp pump (
    .up   (pfd_dn),
    .dn   (pfd_up),
    .code (code)
  );

  lf filter ();

  vco oscillator (
    .en   (en),
    .band (band)
  );

  divider divide (
    .p         (p),
    .s         (s),
    .hold      (preset),
    .prescaled (prescaled),
    .div       (div)
  );

  lockdet lock_detector (
    .ref_clk (ref_clk),
    .div     (div),
    .up      (pfd_up),
    .dn      (pfd_dn),
    .sample  (sample)
  );

  fcount counter (
    .clk   (prescaled),
    .gate  (fcount_gate),
    .clear (fcount_clear),
    .q     (fcount_q)
  );

  initial begin
    ref_clk = 1'b0;
    rst_n = 1'b0;
    reg_addr = 3'd0;
    reg_wdata = 16'd0;
    reg_we = 1'b0;
    step_ns = 0.1;
    phase_time_ns = 0.0;
    frequency_now = 0.0;
    ref_shift_ns = 0.0;
    ripple_pp = 0.0;
    ripple_hz = 1.5e6;
    running = 0;
    phase_error_ps = 0.0;
    last_ref_ns = 0.0;
    div_edges = 0;
    locked_since_ns = -1.0;
    settled_since_ns = -1.0;
    trace_fd = 0;
    copy_drop_pending = 0;
    copy_masked = 0;
  end

  // Start the reference and the solver once the parameters are loaded
  task automatic begin_run(input real initial_voltage);
    period_ns = 1e9 / fref;
    filter.prepare(step_ns * 1e-9);
    filter.start(initial_voltage);
    running = 1;
  endtask

  function automatic real vpre();
    case (presel)
      2'b01:   return vpre_low;
      2'b10:   return vpre_high;
      default: return vpre_mid;
    endcase
  endfunction

  // Square ripple on the oscillator's supply
  function automatic real supply(input real now_ns);
    real cycles;
    if (ripple_pp == 0.0) return vdd;
    cycles = now_ns * 1e-9 * ripple_hz;
    return vdd + (cycles - $floor(cycles) < 0.5 ? 0.5 : -0.5) * ripple_pp;
  endfunction

  // Reference, with any shift applied from its next edge on
  initial begin
    longint index;
    real next;
    wait (running);
    index = 1;
    forever begin
      next = index * period_ns + ref_shift_ns;
      if (next > $realtime) #(next - $realtime);
      ref_clk = 1'b1;
      last_ref_ns = $realtime;
      #(period_ns / 2.0);
      ref_clk = 1'b0;
      index++;
    end
  end

  // Solve the filter over the step just ended and move the oscillator's phase one step ahead.
  // Steps with pump pulses are split in parts, because a pulse moves vin by volts per ns.
  initial begin
    real start;
    real part;
    real freq;
    real phase_start;
    wait (running);
    forever begin
      start = ($realtime - step_ns) * 1e-9;
      part = step_ns * 1e-9 / filter.PARTS;
      if (preset) begin
        filter.hold(vpre());
      end else if (!pump.active()) begin
        filter.advance(0, icp_leak);
      end else begin
        for (int i = 0; i < filter.PARTS; i++)
          filter.advance(1, pump.charge(start + i * part, start + (i + 1) * part) / part);
      end
      pump.next_step();
      freq = oscillator.frequency(filter.vctrl, supply($realtime));
      phase_start = oscillator.phase;
      oscillator.phase = oscillator.phase + freq * step_ns * 1e-9;
      frequency_now = freq;
      phase_time_ns = $realtime + step_ns;
      divide.step(phase_start, oscillator.phase, freq);
      #(step_ns);
    end
  end

  // Measure the phase error at each div edge, positive when ref leads
  always @(posedge div) begin
    real error;
    error = $realtime - last_ref_ns;
    if (error > period_ns / 2.0) error = error - period_ns;
    phase_error_ps = error * 1e3;
    div_edges++;
    if (phase_error_ps > SETTLED_PS || phase_error_ps < -SETTLED_PS) settled_since_ns = -1.0;
    else if (settled_since_ns < 0.0) settled_since_ns = $realtime;
    if (trace_fd != 0)
      $fdisplay(trace_fd, "%.6e %.3f %.6f %0d %0d %0d", $realtime * 1e-9, phase_error_ps,
                filter.vctrl, locked, band, state);
  end

  always @(posedge locked) locked_since_ns = $realtime;
  always @(negedge locked) locked_since_ns = -1.0;

  // Copy of div for the logic, from which one pulse can be left out
  always @(negedge div) begin
    copy_masked = copy_drop_pending;
    copy_drop_pending = 0;
  end

  assign div_copy = div & !copy_masked;

  task automatic drop_logic_div();
    copy_drop_pending = 1;
  endtask

  // Shift every later reference edge (ns)
  task automatic shift_reference(input real shift_ns);
    ref_shift_ns = ref_shift_ns + shift_ns;
  endtask

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #(1.0);
    data = reg_rdata;
  endtask

  // Time from power-up to lock with the phase settled, or -1
  function automatic real lock_time_us();
    if (!locked || locked_since_ns < 0.0 || settled_since_ns < 0.0) return -1.0;
    return (locked_since_ns > settled_since_ns ? locked_since_ns : settled_since_ns) * 1e-3;
  endfunction

endmodule
