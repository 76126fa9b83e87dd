export DESIGN_NAME = jamdel_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/jamdel_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40

# corners
# Both views are at -40 C, which left less setup and hold slack than 100 C. No view runs at the
# column's 1.98 V, and 1.95 V is the nearest.
kit_liberty = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_liberty)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(kit_liberty)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# port budgets from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/sequencer_post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
