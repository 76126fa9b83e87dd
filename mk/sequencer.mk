SEQUENCER_BUILD := build/sequencer
SEQUENCER_RTL := rtl/jamdel_sequencer.sv
SEQUENCER_MODEL := model/jamdel_column.sv model/jamdel_column_system.sv
SEQUENCER_IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale
SEQUENCER_FLOW := build/flow
SEQUENCER_ROUTED := $(SEQUENCER_FLOW)/results/sky130hd/jamdel_sequencer/base
SEQUENCER_FLOW_SOURCES := $(SEQUENCER_RTL) flow/sequencer.sdc flow/sequencer_config.mk flow/sequencer_post_cts.tcl

IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: sequencer sequencer-image sequencer-netlist sequencer-test sequencer-hazards sequencer-flow

sequencer: sequencer-image sequencer-netlist $(SEQUENCER_BUILD)/jamdel_column_step_tb.vvp

sequencer-image: $(SEQUENCER_BUILD)/jamdel_sequencer.vvp

sequencer-netlist: $(SEQUENCER_BUILD)/jamdel_sequencer_final.spice

sequencer-flow: $(SEQUENCER_FLOW)/sources.sha256

# cosimulation image for d_cosim
$(SEQUENCER_BUILD)/jamdel_sequencer.vvp: $(SEQUENCER_RTL) rtl/jamdel_sequencer_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) $(SEQUENCER_IVERILOG_FLAGS) -s jamdel_sequencer_cosim -o $@ $^

# stock OpenROAD flow at the slow and fast corners
# It runs here, once, before sign-off. The flow bench reads its results and the power benches
# simulate its routed netlist.
$(SEQUENCER_FLOW)/sources.sha256: $(SEQUENCER_FLOW_SOURCES) flow/sequencer_flow.tcl
	tclsh flow/sequencer_flow.tcl build

# routed netlist in transistors
$(SEQUENCER_BUILD)/jamdel_sequencer_final.spice: $(SEQUENCER_FLOW)/sources.sha256 flow/sequencer_spice.tcl signoff/jamdel.toml
	mkdir -p $(@D)
	tclsh flow/sequencer_spice.tcl $(SEQUENCER_ROUTED)/6_final.v $(SEQUENCER_ROUTED)/6_final.spef $@

# testbenches
$(SEQUENCER_BUILD)/jamdel_sequencer_tb.vvp: $(SEQUENCER_RTL) tests/sequencer/jamdel_sequencer_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) $(SEQUENCER_IVERILOG_FLAGS) -s jamdel_sequencer_tb -o $@ $^

$(SEQUENCER_BUILD)/jamdel_column_tb.vvp: $(SEQUENCER_RTL) $(SEQUENCER_MODEL) tests/sequencer/jamdel_column_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) $(SEQUENCER_IVERILOG_FLAGS) -s jamdel_column_tb -o $@ $^

# step bench on the column model
$(SEQUENCER_BUILD)/jamdel_column_step_tb.vvp: $(SEQUENCER_RTL) $(SEQUENCER_MODEL) model/jamdel_column_step_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) $(SEQUENCER_IVERILOG_FLAGS) -s jamdel_column_step_tb -o $@ $^

# A run that stops before its summary, a failure or an unknown output is an error. Both benches run
# before the target fails.
sequencer-test: $(SEQUENCER_BUILD)/jamdel_sequencer_tb.vvp $(SEQUENCER_BUILD)/jamdel_column_tb.vvp
	status=0; \
	for bench in jamdel_sequencer_tb jamdel_column_tb; do \
	    $(VVP) -n $(SEQUENCER_BUILD)/$$bench.vvp > $(SEQUENCER_BUILD)/$$bench.log || status=1; \
	    cat $(SEQUENCER_BUILD)/$$bench.log; \
	    grep -q '^failures = 0$$' $(SEQUENCER_BUILD)/$$bench.log || status=1; \
	done; \
	grep -q '^unknown_outputs = 0$$' $(SEQUENCER_BUILD)/jamdel_sequencer_tb.log || status=1; \
	exit $$status

# row lines of the routed netlist
sequencer-hazards: $(SEQUENCER_BUILD)/jamdel_sequencer_final.spice
	python3 tests/sequencer/row_line_hazards.py $<
