# PLL control logic on IHP SG13G2

export DESIGN_NAME = pll_logic
export PLATFORM = ihp-sg13g2

export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, \
  reset_sync.sv pll_registers.sv pll_lock_monitor.sv pll_sequencer.sv pll_logic.sv)
export SDC_FILE = $(PROJECT_ROOT)/flow/logic.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this name
export LOGIC_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# Time both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Keep every clock tree fanout within the Liberty limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Keep decap cells out of the fill, which runs after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Write each corner's worst slack after the final extraction
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final_slack.tcl
