SEQUENCER_BUILD := build/sequencer
SEQUENCER_RTL := rtl/jamdel_sequencer.sv
SEQUENCER_IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

.PHONY: sequencer sequencer-image sequencer-netlist sequencer-test sequencer-hazards

sequencer: sequencer-image sequencer-netlist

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

# testbench
$(SEQUENCER_BUILD)/jamdel_sequencer_tb.vvp: $(SEQUENCER_RTL) tests/sequencer/jamdel_sequencer_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) $(SEQUENCER_IVERILOG_FLAGS) -s jamdel_sequencer_tb -o $@ $^

# A run that stops before its summary, a failure or an unknown output is an error.
sequencer-test: $(SEQUENCER_BUILD)/jamdel_sequencer_tb.vvp
	$(VVP) -n $< > $(SEQUENCER_BUILD)/jamdel_sequencer_tb.log; status=$$?; \
	cat $(SEQUENCER_BUILD)/jamdel_sequencer_tb.log; \
	test $$status -eq 0 && grep -q '^failures = 0$$' $(SEQUENCER_BUILD)/jamdel_sequencer_tb.log \
	&& grep -q '^unknown_outputs = 0$$' $(SEQUENCER_BUILD)/jamdel_sequencer_tb.log

# row lines of the mapped netlist
sequencer-hazards: $(SEQUENCER_BUILD)/jamdel_sequencer_mapped.spice
	python3 tests/sequencer/row_line_hazards.py $<
