// PLL control logic

module pll_logic (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  input  logic        div,
  input  logic        sample,
  input  logic [10:0] fcount_q,

  output logic        en,
  output logic [3:0]  band,
  output logic [3:0]  p,
  output logic [1:0]  s,
  output logic [2:0]  code,
  output logic        preset,
  output logic [1:0]  presel,
  output logic        pfd_en,
  output logic        fcount_gate,
  output logic        fcount_clear,
  output logic        locked,
  output logic [3:0]  state
);

  logic       rst_sync_n;
  logic [3:0] p_setting;
  logic [1:0] s_setting;
  logic       override_enable;
  logic [3:0] override_band;
  logic       enable;
  logic       auto_relock;
  logic       start_locked;
  logic       restart;
  logic       count_ok;
  logic       sample_set;
  logic       lost_event;
  logic       band_error;
  logic [3:0] search_result;

  reset_sync reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  pll_registers registers (
    .clk             (ref_clk),
    .rst_n           (rst_sync_n),
    .addr            (reg_addr),
    .wdata           (reg_wdata),
    .we              (reg_we),
    .rdata           (reg_rdata),
    .locked          (locked),
    .lost_event      (lost_event),
    .band_error      (band_error),
    .search_result   (search_result),
    .p_setting       (p_setting),
    .s_setting       (s_setting),
    .override_enable (override_enable),
    .override_band   (override_band),
    .code            (code),
    .enable          (enable),
    .auto_relock     (auto_relock),
    .start_locked    (start_locked),
    .restart         (restart)
  );

  pll_lock_monitor monitor (
    .clk        (ref_clk),
    .rst_n      (rst_sync_n),
    .div        (div),
    .sample     (sample),
    .count_ok   (count_ok),
    .sample_set (sample_set)
  );

  pll_sequencer sequencer (
    .clk             (ref_clk),
    .rst_n           (rst_sync_n),
    .enable          (enable),
    .auto_relock     (auto_relock),
    .start_locked    (start_locked),
    .override_enable (override_enable),
    .override_band   (override_band),
    .p_setting       (p_setting),
    .s_setting       (s_setting),
    .restart         (restart),
    .count_ok        (count_ok),
    .sample_set      (sample_set),
    .fcount_q        (fcount_q),
    .fcount_gate     (fcount_gate),
    .fcount_clear    (fcount_clear),
    .en              (en),
    .band            (band),
    .p               (p),
    .s               (s),
    .preset          (preset),
    .presel          (presel),
    .pfd_en          (pfd_en),
    .locked          (locked),
    .lost_event      (lost_event),
    .band_error      (band_error),
    .search_result   (search_result),
    .state           (state)
  );

endmodule
