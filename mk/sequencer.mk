SEQUENCER_BUILD := build/sequencer
SEQUENCER_RTL := rtl/jamdel_sequencer.sv
SEQUENCER_MODEL := model/jamdel_column.sv model/jamdel_column_system.sv
SEQUENCER_IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

.PHONY: sequencer sequencer-image sequencer-netlist sequencer-test sequencer-hazards sequencer-flow

sequencer: sequencer-image sequencer-netlist $(SEQUENCER_BUILD)/jamdel_column_step_tb.vvp

sequencer-image: $(SEQUENCER_BUILD)/jamdel_sequencer.vvp

sequencer-netlist: $(SEQUENCER_BUILD)/jamdel_sequencer_mapped.spice

# cosimulation image for d_cosim
$(SEQUENCER_BUILD)/jamdel_sequencer.vvp: $(SEQUENCER_RTL) rtl/jamdel_sequencer_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) $(SEQUENCER_IVERILOG_FLAGS) -s jamdel_sequencer_cosim -o $@ $^

# kit cell netlist
$(SEQUENCER_BUILD)/jamdel_sequencer_mapped.spice: $(SEQUENCER_RTL) flow/sequencer_map.tcl
	mkdir -p $(@D)
	$(YOSYS) -q -l $(SEQUENCER_BUILD)/sequencer_map.log -c flow/sequencer_map.tcl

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

# row lines of the mapped netlist
sequencer-hazards: $(SEQUENCER_BUILD)/jamdel_sequencer_mapped.spice
	python3 tests/sequencer/row_line_hazards.py $<

# stock OpenROAD flow at the slow and fast corners
sequencer-flow:
	tclsh flow/sequencer_flow.tcl
