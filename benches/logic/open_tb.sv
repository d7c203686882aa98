// Logic testbench on set ref and div edges
`timescale 1ns / 1fs

module open_tb;

  import rnm_params::*;

  localparam logic [2:0] ADDR_BAND    = 3'd1;
  localparam logic [2:0] ADDR_CONTROL = 3'd3;
  localparam logic [2:0] ADDR_STATUS  = 3'd4;

  localparam real PERIOD = 16.0;

  logic        ref_clk;
  logic        div;
  logic        div_copy;
  logic        rst_n;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;
  logic        pfd_up;
  logic        pfd_dn;
  logic        sample;
  logic        injected;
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

  string case_name;
  string params_file;
  int    checks;
  int    failures;
  real   offset_ps;
  int    cycle;
  int    lost_events;
  int    locked_cycles;
  int    sample_cycles;
  bit    drop_pending;
  bit    masked;

  pll_logic logic_block (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_we       (reg_we),
    .reg_rdata    (reg_rdata),
    .div          (div_copy),
    .sample       (sample | injected),
    .fcount_q     (11'd0),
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

  lockdet lock_detector (
    .ref_clk (ref_clk),
    .div     (div),
    .up      (pfd_up),
    .dn      (pfd_dn),
    .sample  (sample)
  );

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (ok) begin
      $display("check %s.%s = pass (%s)", case_name, name, detail);
    end else begin
      failures++;
      $display("check %s.%s = FAIL (%s)", case_name, name, detail);
    end
  endtask

  // Schedule each ref edge and its div edge offset_ps later, half a period ahead
  initial begin
    ref_clk = 1'b0;
    div = 1'b0;
    cycle = 0;
    #(PERIOD / 2.0);
    forever begin
      ref_clk <= #(PERIOD / 2.0) 1'b1;
      ref_clk <= #(PERIOD) 1'b0;
      div <= #(PERIOD / 2.0 + offset_ps * 1e-3) 1'b1;
      div <= #(PERIOD + offset_ps * 1e-3) 1'b0;
      #(PERIOD);
      cycle++;
    end
  end

  // Copy of div for the logic, from which one pulse can be left out
  always @(negedge div) begin
    masked = drop_pending;
    drop_pending = 0;
  end

  assign div_copy = div & !masked;

  always @(posedge logic_block.sequencer.lost_event) lost_events++;

  always @(posedge ref_clk) begin
    if (locked) locked_cycles++;
    if (sample) sample_cycles++;
  end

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

  // Hold a lockdet sample over a number of whole ref cycles
  task automatic inject(input int cycles);
    @(negedge ref_clk);
    injected = 1'b1;
    repeat (cycles) @(negedge ref_clk);
    injected = 1'b0;
  endtask

  task automatic run_cycles(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  // Reset and start in locking on band 8 with the edges aligned, then move div to offset. The
  // move takes 100 cycles within 1 ns of ref and is made at once beyond, so that the PFD pairs
  // each div edge with its own ref edge.
  task automatic start(input real offset);
    offset_ps = 0.0;
    rst_n = 1'b0;
    #(40.0);
    rst_n = 1'b1;
    run_cycles(3);
    write_register(ADDR_CONTROL, 16'h0000);
    write_register(ADDR_BAND, 16'h0018);
    write_register(ADDR_CONTROL, 16'h0005);
    @(posedge pfd_en);
    if (offset != 0.0) run_cycles(4);
    for (int i = 1; i <= 100 && offset != 0.0; i++) begin
      offset_ps = offset * i / 100.0;
      if (offset_ps > -1000.0 && offset_ps < 1000.0) @(posedge ref_clk);
    end
    locked_cycles = 0;
    sample_cycles = 0;
    lost_events = 0;
  endtask

  // Static offset: lock within 64 cycles and the pipeline, or never
  task automatic static_case(input real offset, input bit expect_lock);
    int waited;
    start(offset);
    waited = 0;
    while (!locked && waited < 1000) begin
      @(posedge ref_clk);
      waited++;
    end
    if (expect_lock) begin
      check(locked && waited <= 72, "locked", $sformatf("locked %0d cycles after reaching %.0f ps", waited, offset));
      check(sample_cycles == 0, "no_sample", $sformatf("%0d cycles with sample set", sample_cycles));
    end else begin
      check(locked_cycles == 0, "never_locked", $sformatf("%0d locked cycles in 1000 at %.0f ps", locked_cycles, offset));
      check(sample_cycles > 900, "sample_set", $sformatf("%0d cycles with sample set", sample_cycles));
    end
  endtask

  // Sweep the div edge slowly through the ref edge while locked
  task automatic sweep_case(input real from_ps, input real to_ps);
    int steps;
    start(from_ps);
    run_cycles(100);
    check(locked, "locked_before", $sformatf("locked = %0d at %.0f ps", locked, offset_ps));
    lost_events = 0;
    sample_cycles = 0;
    steps = 4000;
    for (int i = 1; i <= steps; i++) begin
      @(posedge ref_clk);
      offset_ps = from_ps + (to_ps - from_ps) * i / steps;
    end
    run_cycles(10);
    check(lost_events == 0 && locked, "held_through_sweep",
          $sformatf("%0d losses while div moved from %.0f to %.0f ps", lost_events, from_ps, to_ps));
    check(sample_cycles == 0, "no_sample", $sformatf("%0d cycles with sample set", sample_cycles));
  endtask

  // Lock needs 64 good cycles in a row
  task automatic run_length_case(input int spacing, input bit expect_lock);
    start(0.0);
    for (int i = 0; i < 30; i++) begin
      inject(1);
      run_cycles(spacing - 1);
    end
    if (expect_lock)
      check(locked_cycles > 0, "locked", $sformatf("a sample every %0d cycles, %0d locked cycles", spacing, locked_cycles));
    else
      check(locked_cycles == 0, "never_locked", $sformatf("a sample every %0d cycles, %0d locked cycles", spacing, locked_cycles));
  endtask

  // Loss needs 4 samples in a row, or one count difference
  task automatic loss_case();
    logic [15:0] status;
    start(0.0);
    run_cycles(100);
    check(locked, "locked", $sformatf("locked = %0d", locked));
    lost_events = 0;
    inject(3);
    run_cycles(10);
    check(lost_events == 0 && locked, "three_samples_kept", $sformatf("%0d losses", lost_events));
    inject(4);
    run_cycles(10);
    check(lost_events == 1, "four_samples_lost", $sformatf("%0d losses", lost_events));
    read_register(ADDR_STATUS, status);
    check(status[1] == 1'b1, "lost_set", $sformatf("status 0x%h", status));
    run_cycles(100);
    check(locked, "relocked", $sformatf("locked = %0d", locked));
    lost_events = 0;
    drop_pending = 1;
    run_cycles(10);
    check(lost_events == 1, "count_difference_lost", $sformatf("%0d losses after one missing div pulse", lost_events));
  endtask

  initial begin
    checks = 0;
    failures = 0;
    offset_ps = 0.0;
    lost_events = 0;
    locked_cycles = 0;
    sample_cycles = 0;
    drop_pending = 0;
    masked = 0;
    injected = 1'b0;
    rst_n = 1'b0;
    reg_addr = 3'd0;
    reg_wdata = 16'd0;
    reg_we = 1'b0;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "open_tb: +params=FILE is required");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "open_tb: +case=NAME is required");
    $display("case %s", case_name);
    load(params_file, 0.0);

    if (case_name == "static_lead") static_case(3000.0, 0);
    else if (case_name == "static_lag") static_case(-3000.0, 0);
    else if (case_name == "static_small_lead") static_case(300.0, 1);
    else if (case_name == "static_small_lag") static_case(-300.0, 1);
    else if (case_name == "sweep_rising") sweep_case(-600.0, 600.0);
    else if (case_name == "sweep_falling") sweep_case(600.0, -600.0);
    else if (case_name == "run_63") run_length_case(64, 0);
    else if (case_name == "run_64") run_length_case(65, 1);
    else if (case_name == "loss") loss_case();
    else $fatal(1, "open_tb: unknown case %s", case_name);

    $display("case %s done: %0d checks, %0d failed", case_name, checks, failures);
    $finish;
  end

endmodule
