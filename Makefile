SIGNOFF ?= signoff
CONFIG := signoff/jamdel.toml
CONFIGS := signoff/jamdel_amplifier.toml $(CONFIG)
COLUMN_BENCHES := step step_4000 function frame

.PHONY: all test typical signoff check clean

all: sequencer

include mk/sequencer.mk
include mk/meas.mk
include mk/layout.mk
include mk/ripple.mk
include mk/crossings.mk
include mk/plots.mk
include mk/model.mk

test: test-meas sequencer-test sequencer-hazards

typical: all layout
	@for bench in $(COLUMN_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

# every configuration runs, even after one fails
signoff: all layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
