SIGNOFF ?= signoff
CONFIG := signoff/jamdel.toml
COLUMN_BENCHES := step function frame

.PHONY: all test typical signoff check clean

all: sequencer

include mk/sequencer.mk
include mk/meas.mk

test: test-meas sequencer-test sequencer-hazards

typical: all
	@for bench in $(COLUMN_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; done

signoff: all
	$(SIGNOFF) run $(CONFIG)

check: test signoff

clean:
	rm -rf build
