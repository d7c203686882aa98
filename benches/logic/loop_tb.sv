// Logic testbench around the loop model
`timescale 1ns / 1fs

module loop_tb;

  import rnm_params::*;

  localparam logic [2:0] ADDR_DIVIDE  = 3'd0;
  localparam logic [2:0] ADDR_BAND    = 3'd1;
  localparam logic [2:0] ADDR_CONTROL = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;

  localparam logic [15:0] DIVIDE_32 = 16'h0008;
  localparam logic [15:0] DIVIDE_31 = 16'h0037;

  // Sequencer states as numbered in the RTL
  localparam int TRIAL   = 3;
  localparam int EDGE    = 7;
  localparam int APPLY   = 8;
  localparam int LOCKING = 9;

  // Limits the cases judge against
  localparam real LOCK_LIMIT_US = 25.0;
  localparam real SETTLED_PS    = 50.0;

  // A slip of the first pump pulse lasts most of a period, and the phase error then grows by
  // nanoseconds
  localparam real RELEASE_PULSE_NS  = 4.0;
  localparam real RELEASE_GROWTH_PS = 500.0;

  pll_loop loop ();

  string case_name;
  string params_file;
  int    checks;
  int    failures;

  // Observations made over the whole run
  int    search_s_faults;
  int    closed_ps_changes;
  int    gate_windows;
  int    gate_length_faults;
  int    gate_without_clear;
  bit    cleared;
  int    gate_cycles;
  int    last_window;
  bit    presel_high_seen;
  bit    presel_low_seen;
  int    preset_rises;
  int    lost_events;
  int    locked_edges;
  int    locked_wide_edges;
  int    counted_edges;
  int    sample_cycles;
  real   last_error_ps [0:31];

  // Observations after the last release
  real   release_ns;
  int    held_div_edges;
  bit    first_edge_seen;
  real   first_edge_ns;
  real   first_error_ps;
  real   largest_after_ps;
  int    first_pulse_sign;
  real   first_pulse_start_ns;
  real   first_pulse_end_ns;

  // Record a check
  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (ok) begin
      $display("check %s.%s = pass (%s)", case_name, name, detail);
    end else begin
      failures++;
      $display("check %s.%s = FAIL (%s)", case_name, name, detail);
    end
  endtask

  // Watch that S stays 0 through the search and that P and S change only with the loop open
  always @(posedge loop.ref_clk) begin
    if (loop.state >= TRIAL && loop.state <= EDGE && loop.s != 2'd0) search_s_faults++;
  end

  always @(loop.p, loop.s) if (!loop.preset && loop.rst_n) closed_ps_changes++;

  // Watch each fcount window: 128 ref cycles with a clear before it
  always @(posedge loop.ref_clk) begin
    if (loop.fcount_clear) cleared = 1;
    if (loop.fcount_gate) gate_cycles++;
  end

  always @(posedge loop.fcount_gate) begin
    if (!cleared) gate_without_clear++;
    cleared = 0;
    gate_cycles = 0;
  end

  always @(negedge loop.fcount_gate) if (loop.rst_n) last_window = gate_cycles;

  // Judge each window whose count the logic reads; a restart may cut one short unread
  always @(posedge loop.logic_block.sequencer.measure_done) begin
    gate_windows++;
    if (last_window != 128) gate_length_faults++;
  end

  always @(loop.presel) begin
    if (loop.presel == 2'b10) presel_high_seen = 1;
    if (loop.presel == 2'b01) presel_low_seen = 1;
  end

  always @(posedge loop.preset) preset_rises++;
  always @(posedge loop.logic_block.sequencer.lost_event) lost_events++;
  always @(posedge loop.ref_clk) if (loop.sample) sample_cycles++;

  // Watch the divider while held and the first edges and pump pulse after a release
  always @(negedge loop.preset) begin
    release_ns = $realtime;
    first_edge_seen = 0;
    largest_after_ps = 0.0;
    first_pulse_sign = 0;
    first_pulse_end_ns = -1.0;
  end

  always @(posedge loop.div) begin
    #0;
    if (loop.preset) begin
      if (loop.rst_n) held_div_edges++;
    end else if (release_ns >= 0.0) begin
      if (!first_edge_seen) begin
        first_edge_seen = 1;
        first_edge_ns = $realtime;
        first_error_ps = loop.phase_error_ps;
      end
      if ((loop.phase_error_ps < 0 ? -loop.phase_error_ps : loop.phase_error_ps) > largest_after_ps)
        largest_after_ps = loop.phase_error_ps < 0 ? -loop.phase_error_ps : loop.phase_error_ps;
    end
  end

  always @(posedge loop.pfd_up) begin
    if (release_ns >= 0.0 && first_pulse_sign == 0) begin
      first_pulse_sign = 1;
      first_pulse_start_ns = $realtime;
    end
  end

  always @(posedge loop.pfd_dn) begin
    if (release_ns >= 0.0 && first_pulse_sign == 0) begin
      first_pulse_sign = -1;
      first_pulse_start_ns = $realtime;
    end
  end

  always @(negedge loop.pfd_up) if (first_pulse_sign == 1 && first_pulse_end_ns < 0.0) first_pulse_end_ns = $realtime;
  always @(negedge loop.pfd_dn) if (first_pulse_sign == -1 && first_pulse_end_ns < 0.0) first_pulse_end_ns = $realtime;

  // Keep the last phase errors, and count locked edges with a wide error
  always @(posedge loop.div) begin
    #0;
    last_error_ps[loop.div_edges % 32] = loop.phase_error_ps;
    counted_edges++;
    if (loop.locked) begin
      locked_edges++;
      if (loop.phase_error_ps > 2000.0 || loop.phase_error_ps < -2000.0) locked_wide_edges++;
    end
  end

  function automatic real settled_error_ps();
    real sum;
    sum = 0.0;
    for (int i = 0; i < 32; i++) sum = sum + last_error_ps[i];
    return sum / 32.0;
  endfunction

  function automatic real largest_error_ps();
    real largest;
    largest = 0.0;
    for (int i = 0; i < 32; i++)
      if ((last_error_ps[i] < 0 ? -last_error_ps[i] : last_error_ps[i]) > largest)
        largest = last_error_ps[i] < 0 ? -last_error_ps[i] : last_error_ps[i];
    return largest;
  endfunction

  // Name a check, prefixed by its part of the case where the case has several
  function automatic string named(input string label, input string name);
    string result;
    if (label == case_name) result = name;
    else result = {label, "_", name};
    return result;
  endfunction

  function automatic real now_us();
    return $realtime * 1e-3;
  endfunction

  function automatic real target_hz(input int n);
    return n * fref;
  endfunction

  // Band geometry from the curves as loaded
  function automatic real centre(input int band);
    return curve_frequency(band, vpre_mid);
  endfunction

  function automatic real half_span(input int band);
    real below;
    real above;
    below = centre(band) - curve_frequency(band, vpre_high);
    above = curve_frequency(band, vpre_low) - centre(band);
    return below < above ? below : above;
  endfunction

  function automatic bit inside_window(input real vctrl);
    return vctrl >= vpre_low && vctrl <= vpre_high;
  endfunction

  task automatic wait_us(input real time_us);
    #(time_us * 1e3);
  endtask

  task automatic wait_until_us(input real time_us);
    if ($realtime < time_us * 1e3) #(time_us * 1e3 - $realtime);
  endtask

  // Wait for the lock flag, up to a time limit
  task automatic wait_locked(input real limit_us, output bit found);
    found = 0;
    while (!found && $realtime < limit_us * 1e3) begin
      @(posedge loop.ref_clk);
      found = loop.locked;
    end
  endtask

  // Load the parameters with the curves moved by shift_hz, and release reset
  task automatic power_up(input real shift_hz, input real initial_voltage);
    load(params_file, shift_hz);
    loop.begin_run(initial_voltage);
    #(50.0);
    loop.rst_n = 1'b1;
    repeat (3) @(posedge loop.ref_clk);
  endtask

  // Start in locking on a given band; the divider restarts when preset falls
  task automatic start_on_band(input int band, input logic [15:0] divide);
    loop.write_register(ADDR_CONTROL, 16'h0000);
    loop.write_register(ADDR_BAND, 16'h0010 | band);
    loop.write_register(ADDR_DIVIDE, divide);
    loop.write_register(ADDR_CONTROL, 16'h0005);
    @(negedge loop.preset);
  endtask

  // Common checks of a run that should have locked
  task automatic check_locked_run(input string label, input int n);
    real error;
    logic [15:0] status;
    check(loop.locked == 1'b1, named(label, "locked"), $sformatf("locked = %0d at %.1f us", loop.locked, now_us()));
    check(inside_window(loop.filter.vctrl), named(label, "vctrl_in_window"),
          $sformatf("vctrl %.3f V, window %.2f to %.2f V", loop.filter.vctrl, vpre_low, vpre_high));
    error = largest_error_ps();
    check(error <= SETTLED_PS, named(label, "phase_settled"), $sformatf("largest of the last 32 errors %.1f ps", error));
    check(loop.p == (n == 31 ? 4'd7 : 4'd8) && loop.s == (n == 31 ? 2'd3 : 2'd0), named(label, "divide_applied"),
          $sformatf("p %0d s %0d", loop.p, loop.s));
    loop.read_register(ADDR_STATUS, status);
    check(status[2] == 1'b0, named(label, "no_band_error"), $sformatf("status 0x%h", status));
  endtask

  // Checks of the search itself
  task automatic check_search(input string label);
    check(search_s_faults == 0, named(label, "s_zero_in_search"), $sformatf("%0d cycles with S not 0", search_s_faults));
    check(closed_ps_changes == 0, named(label, "ps_only_while_open"), $sformatf("%0d changes with preset low", closed_ps_changes));
    check(gate_windows >= 4 && gate_length_faults == 0, named(label, "window_128_cycles"),
          $sformatf("%0d windows read, %0d not 128 cycles", gate_windows, gate_length_faults));
    check(gate_without_clear == 0, named(label, "clear_before_window"), $sformatf("%0d windows without a clear", gate_without_clear));
  endtask

  // Cold start at one target, the curves moved so that it falls where wanted
  task automatic cold_start(input string label, input int n, input real shift_hz, input int expected_band);
    bit found;
    real lock_us;
    power_up(shift_hz, 0.0);
    if (n == 31) loop.write_register(ADDR_DIVIDE, DIVIDE_31);
    wait_locked(LOCK_LIMIT_US, found);
    wait_until_us(LOCK_LIMIT_US + 2.0);
    check_locked_run(label, n);
    check_search(label);
    lock_us = loop.lock_time_us();
    check(lock_us > 0.0 && lock_us <= LOCK_LIMIT_US, named(label, "lock_time"), $sformatf("lock_time %.2f us", lock_us));
    if (expected_band >= 0)
      check(loop.band == expected_band, named(label, "band"), $sformatf("band %0d, expected %0d", loop.band, expected_band));
  endtask

  // Edge band 3 MHz inside or outside its far end
  task automatic edge_case(input string label, input int edge_band, input bit in_range);
    real edge_hz;
    real target;
    real shift;
    bit found;
    logic [15:0] status;
    load(params_file, 0.0);
    target = target_hz(32);
    if (edge_band == 0) begin
      edge_hz = curve_frequency(0, vpre_high);
      shift = in_range ? target - 3e6 - edge_hz : target + 3e6 - edge_hz;
    end else begin
      edge_hz = curve_frequency(15, vpre_low);
      shift = in_range ? target + 3e6 - edge_hz : target - 3e6 - edge_hz;
    end
    power_up(shift, 0.0);
    wait_locked(LOCK_LIMIT_US, found);
    wait_until_us(LOCK_LIMIT_US + 2.0);
    loop.read_register(ADDR_STATUS, status);
    check(loop.band == edge_band, named(label, "band"), $sformatf("band %0d", loop.band));
    if (edge_band == 0)
      check(presel_high_seen, named(label, "recount_high"), "band 0 counted again with vpre at vdd - 0.3 V");
    else
      check(presel_low_seen, named(label, "recount_low"), "band 15 counted again with vpre at 0.3 V");
    if (in_range) begin
      check(status[2] == 1'b0, named(label, "no_band_error"), $sformatf("status 0x%h", status));
      check(loop.locked == 1'b1, named(label, "locked"), $sformatf("locked = %0d", loop.locked));
      check(inside_window(loop.filter.vctrl), named(label, "vctrl_in_window"), $sformatf("vctrl %.3f V", loop.filter.vctrl));
    end else begin
      check(status[2] == 1'b1, named(label, "band_error"), $sformatf("status 0x%h", status));
      check(loop.state >= APPLY, named(label, "edge_band_released"), $sformatf("state %0d", loop.state));
    end
  endtask

  // Target h - s/2 above or below a band centre, or halfway between two
  task automatic margin_case(input string label, input int n, input int band, input real offset_steps, input real offset_margins);
    real step;
    real margin;
    real target;
    real shift;
    real distance;
    load(params_file, 0.0);
    step = centre(band + 1) - centre(band);
    margin = half_span(band) - step / 2.0;
    target = target_hz(n);
    shift = target - centre(band) - offset_steps * step - offset_margins * margin;
    cold_start(label, n, shift, -1);

    // The curves are loaded with the shift by now
    distance = centre(loop.band) - target;
    check((distance < 0 ? -distance : distance) <= step / 2.0 + 2e6, named(label, "band_nearest"),
          $sformatf("band %0d centre %.1f MHz from the target, step %.1f MHz, margin %.1f MHz",
                    loop.band, distance * 1e-6, step * 1e-6, margin * 1e-6));
  endtask

  // Every band misses the target
  task automatic miss_case(input string label, input real shift_hz, input int expected_band, output bit flagged);
    logic [15:0] status;
    power_up(shift_hz, 0.0);
    wait_until_us(LOCK_LIMIT_US);
    loop.read_register(ADDR_STATUS, status);
    flagged = status[2];
    check(status[2] == 1'b1, named(label, "band_error"), $sformatf("status 0x%h", status));
    check(loop.locked == 1'b0, named(label, "not_locked"), $sformatf("locked = %0d", loop.locked));
    check(loop.band == expected_band, named(label, "edge_band"), $sformatf("band %0d", loop.band));
    check(expected_band == 0 ? presel_high_seen : presel_low_seen, named(label, "recount"), "edge band counted again");
  endtask

  // Lock at N = 32 from a cold start and return the time
  task automatic lock_first(input string label, output real lock_us);
    bit found;
    power_up(0.0, 0.0);
    wait_locked(LOCK_LIMIT_US, found);
    check(found, named(label, "first_lock"), $sformatf("locked at %.2f us", now_us()));
    lock_us = now_us();
    wait_us(2.0);
  endtask

  // Written values refused while locked
  task automatic refused_case();
    real lock_us;
    int rises;
    logic [15:0] value;
    logic [15:0] status;
    logic [15:0] refused [0:3];
    refused[0] = 16'h0027;
    refused[1] = 16'h0018;
    refused[2] = 16'h0032;
    refused[3] = 16'h0000;
    lock_first("refused", lock_us);
    rises = preset_rises;
    for (int i = 0; i < 4; i++) begin
      loop.write_register(ADDR_DIVIDE, refused[i]);
      loop.read_register(ADDR_STATUS, status);
      loop.read_register(ADDR_DIVIDE, value);
      check(status[3] == 1'b1, $sformatf("write_error_%0d", i), $sformatf("wrote 0x%h, status 0x%h", refused[i], status));
      check(value == DIVIDE_32, $sformatf("divide_kept_%0d", i), $sformatf("divide 0x%h", value));
      loop.write_register(ADDR_STATUS, 16'h0008);
      loop.read_register(ADDR_STATUS, status);
      check(status[3] == 1'b0, $sformatf("write_error_cleared_%0d", i), $sformatf("status 0x%h", status));
    end
    wait_us(2.0);
    check(preset_rises == rises && loop.locked, "no_new_search", $sformatf("%0d preset rises, locked %0d", preset_rises - rises, loop.locked));
  endtask

  // An accepted write of N while locked starts a new search
  task automatic write_n_case();
    real lock_us;
    real write_us;
    int rises;
    bit found;
    lock_first("write_n", lock_us);
    rises = preset_rises;
    search_s_faults = 0;
    loop.write_register(ADDR_DIVIDE, DIVIDE_31);
    write_us = now_us();
    repeat (4) @(posedge loop.ref_clk);
    check(preset_rises == rises + 1 && !loop.locked, "new_search", $sformatf("preset rose %0d times", preset_rises - rises));
    wait_locked(write_us + LOCK_LIMIT_US, found);
    check(found && now_us() - write_us <= LOCK_LIMIT_US, "relock_time",
          $sformatf("locked %.2f us after the write", now_us() - write_us));
    wait_until_us(write_us + LOCK_LIMIT_US + 2.0);
    check_locked_run("n31", 31);
    check(loop.band == 5, "n31_band", $sformatf("band %0d", loop.band));
    check(search_s_faults == 0, "s_zero_in_search", $sformatf("%0d cycles with S not 0", search_s_faults));
    check(closed_ps_changes == 0, "ps_only_while_open", $sformatf("%0d changes with preset low", closed_ps_changes));
  endtask

  // A band override written while locked, then released
  task automatic write_band_case();
    real lock_us;
    real write_us;
    int rises;
    bit found;
    logic [15:0] value;
    lock_first("write_band", lock_us);
    rises = preset_rises;
    loop.write_register(ADDR_BAND, 16'h0018);
    write_us = now_us();
    repeat (4) @(posedge loop.ref_clk);
    check(preset_rises == rises + 1, "override_new_search", $sformatf("preset rose %0d times", preset_rises - rises));
    wait_locked(write_us + LOCK_LIMIT_US, found);
    check(found && loop.band == 8, "override_locked", $sformatf("locked %0d on band %0d", found, loop.band));
    wait_us(3.0);
    check(inside_window(loop.filter.vctrl), "override_vctrl_in_window", $sformatf("vctrl %.3f V", loop.filter.vctrl));
    loop.read_register(ADDR_BAND, value);
    check(value[11:8] == 4'd9 && value[4:0] == 5'h18, "band_register", $sformatf("band register 0x%h", value));

    rises = preset_rises;
    loop.write_register(ADDR_BAND, 16'h0000);
    write_us = now_us();
    repeat (4) @(posedge loop.ref_clk);
    check(preset_rises == rises + 1, "release_new_search", $sformatf("preset rose %0d times", preset_rises - rises));
    wait_locked(write_us + LOCK_LIMIT_US, found);
    check(found && loop.band == 9, "release_locked", $sformatf("locked %0d on band %0d", found, loop.band));
  endtask

  // N written in the middle of a counting window
  task automatic write_in_search_case();
    bit found;
    power_up(0.0, 0.0);
    wait_until_us(5.0);
    check(loop.fcount_gate && loop.preset, "in_window", $sformatf("gate %0d preset %0d at %.1f us", loop.fcount_gate, loop.preset, now_us()));
    gate_windows = 0;
    gate_length_faults = 0;
    loop.write_register(ADDR_DIVIDE, DIVIDE_31);
    wait_locked(5.0 + LOCK_LIMIT_US, found);
    wait_us(2.0);
    check_locked_run("n31", 31);
    check(loop.band == 5, "band", $sformatf("band %0d", loop.band));
    check(gate_windows >= 4 && gate_length_faults == 0, "windows_read_whole",
          $sformatf("%0d of %0d windows read not 128 cycles", gate_length_faults, gate_windows));
  endtask

  // Enable cleared while locked and set again
  task automatic enable_case();
    real lock_us;
    real enable_us;
    bit found;
    lock_first("enable", lock_us);
    loop.write_register(ADDR_CONTROL, 16'h0000);
    repeat (4) @(posedge loop.ref_clk);
    check(!loop.en && loop.preset && !loop.pfd_en && !loop.locked, "off",
          $sformatf("en %0d preset %0d pfd_en %0d locked %0d", loop.en, loop.preset, loop.pfd_en, loop.locked));
    wait_us(2.0);
    loop.write_register(ADDR_CONTROL, 16'h0001);
    enable_us = now_us();
    wait_locked(enable_us + LOCK_LIMIT_US, found);
    check(found && loop.band == 9, "relocked", $sformatf("locked %0d on band %0d, %.2f us after enable", found, loop.band, now_us() - enable_us));
  endtask

  // Pump code written while locked
  task automatic pump_code_case();
    real lock_us;
    int rises;
    logic [15:0] value;
    lock_first("pump_code", lock_us);
    rises = preset_rises;
    loop.write_register(3'd2, 16'h0005);
    loop.read_register(3'd2, value);
    check(loop.code == 3'd5 && value == 16'h0005, "code_applied", $sformatf("code %0d, register 0x%h", loop.code, value));
    wait_us(5.0);
    check(preset_rises == rises && loop.locked, "no_new_search", $sformatf("%0d preset rises, locked %0d", preset_rises - rises, loop.locked));
    check(largest_error_ps() <= SETTLED_PS, "phase_settled", $sformatf("largest of the last 32 errors %.1f ps", largest_error_ps()));
  endtask

  // Loss of lock from a reference phase jump, with and without auto-relock
  task automatic relock_case(input bit auto_relock);
    real lock_us;
    real kick_us;
    int rises;
    bit found;
    logic [15:0] status;
    lock_first(auto_relock ? "relock_auto" : "relock", lock_us);
    if (auto_relock) loop.write_register(ADDR_CONTROL, 16'h0003);
    rises = preset_rises;
    loop.shift_reference(5.0);
    kick_us = now_us();
    while (loop.locked && now_us() < kick_us + 2.0) @(posedge loop.ref_clk);
    check(!loop.locked, "loss_detected", $sformatf("lock dropped %.2f us after a 5 ns jump", now_us() - kick_us));
    loop.read_register(ADDR_STATUS, status);
    check(status[1] == 1'b1, "lost_set", $sformatf("status 0x%h", status));
    repeat (4) @(posedge loop.ref_clk);
    if (auto_relock)
      check(preset_rises == rises + 1, "new_search", $sformatf("preset rose %0d times", preset_rises - rises));
    else
      check(preset_rises == rises && loop.state == LOCKING, "back_to_locking",
            $sformatf("preset rose %0d times, state %0d", preset_rises - rises, loop.state));
    wait_locked(kick_us + LOCK_LIMIT_US, found);
    check(found, "relocked", $sformatf("locked again %.2f us after the jump", now_us() - kick_us));
    loop.read_register(ADDR_STATUS, status);
    check(status[1] == 1'b1 && status[0] == 1'b1, "lost_sticky", $sformatf("status 0x%h", status));
    loop.write_register(ADDR_STATUS, 16'h0002);
    loop.read_register(ADDR_STATUS, status);
    check(status[1] == 1'b0, "lost_cleared", $sformatf("status 0x%h", status));
  endtask

  // A div pulse missing on the logic's copy alone
  task automatic count_loss_case();
    real lock_us;
    int samples;
    int waited;
    logic [15:0] status;
    lock_first("count_loss", lock_us);
    samples = sample_cycles;
    loop.drop_logic_div();
    waited = 0;
    while (loop.locked && waited < 40) begin
      @(posedge loop.ref_clk);
      waited++;
    end
    check(!loop.locked && waited <= 8, "loss_detected", $sformatf("lock dropped after %0d ref cycles", waited));
    check(sample_cycles == samples, "no_sample", $sformatf("%0d sample cycles", sample_cycles - samples));
    loop.read_register(ADDR_STATUS, status);
    check(status[1] == 1'b1, "lost_set", $sformatf("status 0x%h", status));
  endtask

  // A static phase offset held by pump leakage, positive leakage making ref lead
  task automatic leak_case(input real leak);
    real error;
    power_up(0.0, vpre_mid);
    icp_leak = leak;
    start_on_band(9, DIVIDE_32);
    wait_us(20.0);
    error = settled_error_ps();
    check(leak > 0 ? error > 100.0 && error < 1000.0 : error < -100.0 && error > -1000.0, "offset_sign",
          $sformatf("phase error %.1f ps with %.1f uA of leakage", error, leak * 1e6));
    check(loop.locked == 1'b1, "locked", $sformatf("locked = %0d", loop.locked));
  endtask

  // A constant frequency offset on a railed vctrl
  task automatic offset_case(input real offset_hz);
    real target;
    real railed;
    real shift;
    real settle_us;
    int edges_after;
    int locked_after;
    load(params_file, 0.0);
    target = target_hz(32);
    railed = curve_frequency(9, offset_hz > 0 ? vdd - PUMP_HEADROOM : PUMP_HEADROOM);
    shift = target + offset_hz - railed;
    power_up(shift, vpre_mid);
    start_on_band(9, DIVIDE_32);
    settle_us = now_us() + 10.0;
    wait_until_us(settle_us);
    check(offset_hz > 0 ? loop.filter.vctrl > vdd - PUMP_HEADROOM - 0.02 : loop.filter.vctrl < PUMP_HEADROOM + 0.02, "vctrl_railed",
          $sformatf("vctrl %.3f V", loop.filter.vctrl));
    edges_after = counted_edges;
    locked_after = locked_edges;
    locked_wide_edges = 0;
    lost_events = 0;
    wait_us(80.0);
    check(lost_events >= 1 || locked_edges == locked_after, "lock_not_held",
          $sformatf("%0d losses, %0d of %0d edges locked", lost_events, locked_edges - locked_after, counted_edges - edges_after));
    check(locked_wide_edges == 0, "no_lock_beyond_2ns", $sformatf("%0d locked edges with more than 2 ns of error", locked_wide_edges));
    check((locked_edges - locked_after) * 5 < counted_edges - edges_after, "locked_fraction",
          $sformatf("%0d of %0d edges locked", locked_edges - locked_after, counted_edges - edges_after));
  endtask

  // Release on band 9, moved to the target at the preset level so that only the phase acts, with
  // the reference moved by a share of its period against the oscillator, which has run since
  // power-up, and with one of the cells' restart latencies. Whatever the divider's phase, the
  // held divider's first edge must follow the release by N cycles and the latency, so the first
  // pump pulse is short and of the sign of that error.
  task automatic release_case(input int phase, input real latency);
    real expected_ns;
    real width_ns;
    bit found;
    load(params_file, 0.0);
    power_up(target_hz(32) - centre(9), vpre_mid);
    restart_latency = latency;
    loop.shift_reference(loop.period_ns * phase / 16.0);
    held_div_edges = 0;
    start_on_band(9, DIVIDE_32);
    expected_ns = release_ns + 32.0 / curve_frequency(9, vpre_mid) * 1e9 + latency * 1e9;
    wait_locked(now_us() + 10.0, found);
    wait_us(2.0);

    check(held_div_edges == 0, "no_edge_while_held", $sformatf("%0d div edges with preset high", held_div_edges));
    check(first_edge_seen && first_edge_ns - expected_ns < 0.05 && expected_ns - first_edge_ns < 0.05, "first_edge",
          $sformatf("first div edge %.3f ns after the release, expected %.3f ns", first_edge_ns - release_ns, expected_ns - release_ns));
    width_ns = first_pulse_end_ns - first_pulse_start_ns;
    check(first_pulse_sign != 0 && first_pulse_end_ns > 0.0 && width_ns < RELEASE_PULSE_NS
          && (first_error_ps < 200.0 || first_pulse_sign == 1) && (first_error_ps > -200.0 || first_pulse_sign == -1),
          "first_pulse_short", $sformatf("first pulse %s %.3f ns, first phase error %.1f ps",
                                         first_pulse_sign > 0 ? "up" : "dn", width_ns, first_error_ps));
    check(largest_after_ps <= (first_error_ps < 0 ? -first_error_ps : first_error_ps) + RELEASE_GROWTH_PS, "no_slip",
          $sformatf("largest phase error %.1f ps from %.1f ps at the first edge", largest_after_ps, first_error_ps));
    check(found && largest_error_ps() <= SETTLED_PS, "locked",
          $sformatf("locked %0d, largest of the last 32 errors %.1f ps", found, largest_error_ps()));
  endtask

  initial begin
    bit flagged_high;
    int phase;
    bit flagged_low;
    checks = 0;
    failures = 0;
    search_s_faults = 0;
    closed_ps_changes = 0;
    gate_windows = 0;
    gate_length_faults = 0;
    gate_without_clear = 0;
    cleared = 0;
    gate_cycles = 0;
    last_window = 0;
    presel_high_seen = 0;
    presel_low_seen = 0;
    preset_rises = 0;
    lost_events = 0;
    locked_edges = 0;
    locked_wide_edges = 0;
    counted_edges = 0;
    sample_cycles = 0;
    for (int i = 0; i < 32; i++) last_error_ps[i] = 1e6;
    release_ns = -1.0;
    held_div_edges = 0;
    first_edge_seen = 0;
    first_edge_ns = 0.0;
    first_error_ps = 0.0;
    largest_after_ps = 0.0;
    first_pulse_sign = 0;
    first_pulse_start_ns = 0.0;
    first_pulse_end_ns = -1.0;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "loop_tb: +params=FILE is required");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "loop_tb: +case=NAME is required");
    $display("case %s", case_name);

    if (case_name == "cold32") begin
      cold_start("cold32", 32, 0.0, 9);
    end else if (case_name == "cold31") begin
      cold_start("cold31", 31, 0.0, 5);
    end else if (case_name == "miss_high") begin
      miss_case("miss_high", 400e6, 0, flagged_high);
      $display("band_miss_flagged = %0d", flagged_high);
    end else if (case_name == "miss_low") begin
      miss_case("miss_low", -400e6, 15, flagged_low);
      $display("band_miss_flagged = %0d", flagged_low);
    end else if (case_name == "edge0_inside") begin
      edge_case("edge0_inside", 0, 1);
    end else if (case_name == "edge0_outside") begin
      edge_case("edge0_outside", 0, 0);
    end else if (case_name == "edge15_inside") begin
      edge_case("edge15_inside", 15, 1);
    end else if (case_name == "edge15_outside") begin
      edge_case("edge15_outside", 15, 0);
    end else if (case_name == "margin_above") begin
      margin_case("margin_above", 32, 8, 0.0, 1.0);
    end else if (case_name == "margin_below") begin
      margin_case("margin_below", 32, 8, 0.0, -1.0);
    end else if (case_name == "margin_between") begin
      margin_case("margin_between", 32, 8, 0.5, 0.0);
    end else if (case_name == "margin_n31") begin
      margin_case("margin_n31", 31, 4, 0.0, 1.0);
    end else if (case_name == "write_n") begin
      write_n_case();
    end else if (case_name == "write_band") begin
      write_band_case();
    end else if (case_name == "write_in_search") begin
      write_in_search_case();
    end else if (case_name == "enable") begin
      enable_case();
    end else if (case_name == "pump_code") begin
      pump_code_case();
    end else if (case_name == "refused") begin
      refused_case();
    end else if (case_name == "relock") begin
      relock_case(0);
    end else if (case_name == "relock_auto") begin
      relock_case(1);
    end else if (case_name == "count_loss") begin
      count_loss_case();
    end else if (case_name == "leak_source") begin
      leak_case(16e-6);
    end else if (case_name == "leak_sink") begin
      leak_case(-16e-6);
    end else if (case_name == "offset_fast") begin
      offset_case(1e6);
    end else if (case_name == "offset_slow") begin
      offset_case(-1e6);
    end else if ($sscanf(case_name, "release_%d", phase) == 1 && phase >= 0 && phase <= 15) begin
      release_case(phase, (phase % 4) * 1e-9);
    end else begin
      $fatal(1, "loop_tb: unknown case %s", case_name);
    end

    $display("case %s done: %0d checks, %0d failed", case_name, checks, failures);
    $finish;
  end

endmodule
