// Loop model run
`timescale 1ns / 1fs

module pll_rnm_top;

  import rnm_params::*;

  localparam logic [2:0] ADDR_DIVIDE  = 3'd0;
  localparam logic [2:0] ADDR_BAND    = 3'd1;
  localparam logic [2:0] ADDR_CONTROL = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;

  pll_loop loop ();

  string params_file;
  string mode;
  string trace_file;
  int    n;
  int    start_band;
  real   restart_ps;
  real   tstop_us;
  real   release_us;
  real   shift_hz;
  real   ripple_mv;
  real   release_ns;
  real   error_sum;
  int    error_count;
  logic [15:0] status;

  always @(negedge loop.preset) release_ns = $realtime;

  // Average the phase error over the last 32 div edges
  always @(posedge loop.div) begin
    if ($realtime > tstop_us * 1e3 - 32.0 * loop.period_ns) begin
      #0;
      error_sum = error_sum + loop.phase_error_ps;
      error_count++;
    end
  end

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "pll_rnm_top: +params=FILE is required");
    if (!$value$plusargs("mode=%s", mode)) mode = "cold";
    if (!$value$plusargs("n=%d", n)) n = 32;
    if (!$value$plusargs("band=%d", start_band)) start_band = 8;
    if (!$value$plusargs("tstop_us=%f", tstop_us)) tstop_us = 30.0;
    if (!$value$plusargs("release_us=%f", release_us)) release_us = 0.5;
    if (!$value$plusargs("shift_hz=%f", shift_hz)) shift_hz = 0.0;
    if (!$value$plusargs("ripple_mv=%f", ripple_mv)) ripple_mv = 0.0;
    if (!$value$plusargs("step_ns=%f", loop.step_ns)) loop.step_ns = 0.1;
    if (n != 31 && n != 32) $fatal(1, "pll_rnm_top: +n must be 31 or 32");
    if (mode != "cold" && mode != "step") $fatal(1, "pll_rnm_top: +mode must be cold or step");
    if (start_band < 0 || start_band > 15) $fatal(1, "pll_rnm_top: +band must be 0 to 15");
    error_sum = 0.0;
    error_count = 0;
    release_ns = -1.0;

    load(params_file, shift_hz);
    if ($value$plusargs("restart_ps=%f", restart_ps)) restart_latency = restart_ps * 1e-12;
    loop.ripple_pp = ripple_mv * 1e-3;
    if ($value$plusargs("trace=%s", trace_file)) begin
      loop.trace_fd = $fopen(trace_file, "w");
      if (loop.trace_fd == 0) $fatal(1, "pll_rnm_top: cannot write %s", trace_file);
      $fdisplay(loop.trace_fd, "# time_s phase_error_ps vctrl_v locked band state");
    end

    // Power up with the filter at vpre in a step run and discharged in a cold start
    loop.begin_run(mode == "step" ? vpre_mid : 0.0);
    #(50.0);
    loop.rst_n = 1'b1;
    repeat (3) @(posedge loop.ref_clk);

    // Hold the logic off, set the channel and band, then start in locking
    if (mode == "step") begin
      loop.write_register(ADDR_CONTROL, 16'h0000);
      loop.write_register(ADDR_BAND, 16'h0010 | start_band);
    end
    if (n == 31) loop.write_register(ADDR_DIVIDE, 16'h0037);
    if (mode == "step") begin
      if ($realtime < release_us * 1e3) #(release_us * 1e3 - $realtime);
      loop.write_register(ADDR_CONTROL, 16'h0005);
    end

    if ($realtime < tstop_us * 1e3) #(tstop_us * 1e3 - $realtime);
    loop.read_register(ADDR_STATUS, status);

    $display("lock_time_us = %.3f", loop.lock_time_us());
    $display("locked = %0d", loop.locked);
    $display("release_us = %.3f", release_ns * 1e-3);
    $display("band = %0d", loop.band);
    $display("band_error = %0d", status[2]);
    $display("phase_error_ps = %.2f", error_count > 0 ? error_sum / error_count : 0.0);
    $display("vctrl_v = %.4f", loop.filter.vctrl);
    $display("div_edges = %0d", loop.div_edges);
    if (loop.trace_fd != 0) $fclose(loop.trace_fd);
    $finish;
  end

endmodule
