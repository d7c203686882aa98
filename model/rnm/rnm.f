model/rnm/rnm_params.sv
rtl/reset_sync.sv
rtl/pll_registers.sv
rtl/pll_lock_monitor.sv
rtl/pll_sequencer.sv
rtl/pll_logic.sv
model/rnm/pfd.sv
model/rnm/cp.sv
model/rnm/lf.sv
model/rnm/vco.sv
model/rnm/divider.sv
model/rnm/lockdet.sv
model/rnm/fcount.sv
model/rnm/pll_loop.sv
model/rnm/pll_rnm_top.sv
