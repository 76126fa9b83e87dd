CROSSINGS := ss_cold,ff_low_hot,ff_high_cold,sf_low_cold,fs_low_cold,sf_high_hot,fs_high_hot,ss_rc_low,ff_rc_high
CROSSING_BENCHES := stability gain settle droop noise step
CROSSING_CORES ?= 4

.PHONY: crossings

# each block's shortest bench once at every crossing, outside CI
crossings: all layout
	$(SIGNOFF) sim records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		-j $(CROSSING_CORES) --out build/crossings
	cat build/crossings/spec/table.md
