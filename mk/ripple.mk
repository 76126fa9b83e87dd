RIPPLE_BUILD := build/ripple
RIPPLE_CONFIG := records/ripple.toml
RIPPLE_FREQUENCIES := 0.5e6,1e6,1.5e6,2e6,2.5e6,3e6
RIPPLE_PHASES := 0,90,180,270
RIPPLE_PATHS := 1,2,3,4,5,0
RIPPLE_JOBS ?= 3
RIPPLE_SPLIT := $(RIPPLE_BUILD)/jamdel_column_split.spice $(RIPPLE_BUILD)/column_fixture_split.spice

.PHONY: ripple-sweep ripple-paths ripple-split

ripple-split: $(RIPPLE_SPLIT)

# column and fixture with a supply for each block
$(RIPPLE_SPLIT) &: cells/jamdel_column.spice benches/column_fixture.spice benches/split_supply.tcl
	tclsh benches/split_supply.tcl cells/jamdel_column.spice benches/column_fixture.spice $(RIPPLE_BUILD)

# A run that fails leaves its table entry as failed, and the target fails with it.
ripple-sweep: sequencer-image layout
	mkdir -p $(RIPPLE_BUILD)
	$(SIGNOFF) sim $(RIPPLE_CONFIG) ripple_sweep --corner tt -j $(RIPPLE_JOBS) \
		--at ripple_frequency=$(RIPPLE_FREQUENCIES) --at ripple_phase=$(RIPPLE_PHASES) \
		--out $(RIPPLE_BUILD)/sweep > $(RIPPLE_BUILD)/sweep.log 2>&1; status=$$?; \
	tclsh benches/ripple_table.tcl $(RIPPLE_BUILD)/sweep.log ripple_sweep ripple_frequency \
		$(RIPPLE_FREQUENCIES) $(RIPPLE_PHASES) > $(RIPPLE_BUILD)/sweep.txt; table=$$?; \
	cat $(RIPPLE_BUILD)/sweep.txt; \
	test $$status -eq 0 && test $$table -eq 0

ripple-paths: sequencer-image layout $(RIPPLE_SPLIT)
	$(SIGNOFF) sim $(RIPPLE_CONFIG) ripple_path --corner tt -j $(RIPPLE_JOBS) \
		--at ripple_path=$(RIPPLE_PATHS) --at ripple_phase=$(RIPPLE_PHASES) \
		--out $(RIPPLE_BUILD)/paths > $(RIPPLE_BUILD)/paths.log 2>&1; status=$$?; \
	tclsh benches/ripple_table.tcl $(RIPPLE_BUILD)/paths.log ripple_path ripple_path \
		$(RIPPLE_PATHS) $(RIPPLE_PHASES) > $(RIPPLE_BUILD)/paths.txt; table=$$?; \
	cat $(RIPPLE_BUILD)/paths.txt; \
	test $$status -eq 0 && test $$table -eq 0
