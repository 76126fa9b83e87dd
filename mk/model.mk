MODEL_BUILD := build/model
MODEL_PARAMETERS ?= build/signoff/jamdel.sim.model/spec/model/tt/parameters.txt
MODEL_TABLES := $(MODEL_BUILD)/sweep.txt $(MODEL_BUILD)/photocurrent.txt

.PHONY: model-sweep

$(MODEL_BUILD)/jamdel_column_sweep_tb.vvp: $(SEQUENCER_RTL) $(SEQUENCER_MODEL) model/jamdel_column_sweep_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) $(SEQUENCER_IVERILOG_FLAGS) -s jamdel_column_sweep_tb -o $@ $^

# A run that stops before its summary is an error, and its log is shown.
model-sweep: $(MODEL_BUILD)/jamdel_column_sweep_tb.vvp
	@test -f $(MODEL_PARAMETERS) || { echo "model-sweep: $(MODEL_PARAMETERS) does not exist;" \
		"'$(SIGNOFF) sim $(CONFIG) model --corner tt' writes it"; exit 1; }
	rm -f $(MODEL_TABLES)
	$(VVP) -n $< +parameters=$(MODEL_PARAMETERS) +linearity_table=$(MODEL_BUILD)/sweep.txt \
		+photocurrent_table=$(MODEL_BUILD)/photocurrent.txt > $(MODEL_BUILD)/sweep.log 2>&1 \
		&& grep -q '^photocurrent_worst_error_mv = ' $(MODEL_BUILD)/sweep.log \
		|| { cat $(MODEL_BUILD)/sweep.log; exit 1; }
	@echo "model-sweep: parameters from $(MODEL_PARAMETERS)"
	@for table in $(MODEL_TABLES); do echo "$$table:"; cat $$table; done
	@grep '_worst_error_mv = ' $(MODEL_BUILD)/sweep.log
