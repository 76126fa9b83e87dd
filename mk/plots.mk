PLOTS_BUILD := build/plots
PLOTS_VENV := $(PLOTS_BUILD)/venv
PLOTS_PYTHON := $(PLOTS_VENV)/bin/python
PLOTS_PACKAGES := matplotlib==3.11.2 numpy==2.4.6
PLOTS_MODEL_SWEEP := build/model/sweep.txt
PLOTS_INPUTS := $(CONFIG) signoff/jamdel.limits.toml $(wildcard cells/*.spice benches/*.spice) \
	$(LAYOUT_BUILD)/jamdel_amplifier.gds $(SEQUENCER_BUILD)/jamdel_sequencer.vvp
PLOTS := doc/step_response.png doc/droop.png doc/settling.png doc/ripple.png

.PHONY: plots

plots: layout sequencer-image $(PLOTS) $(if $(wildcard $(PLOTS_MODEL_SWEEP)),doc/gain_linearity.png)
	@test -f $(PLOTS_MODEL_SWEEP) || echo "plots: doc/gain_linearity.png skipped, $(PLOTS_MODEL_SWEEP) does not exist"

$(PLOTS_VENV)/installed:
	python3 -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet $(PLOTS_PACKAGES)
	touch $@

# one run folder a simulation, on one core; the printed figures are the stamp
define plots_run
	mkdir -p $(@D)
	$(SIGNOFF) sim $(CONFIG) $(1) --out $(basename $@) -j 1 > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@
endef

# runs
$(PLOTS_BUILD)/step_tt.log: benches/step.sp $(PLOTS_INPUTS)
	$(call plots_run,step --corner tt --samples 0)

# The droop_low_supply row adds a 1.62 V run at every corner, so vdd is pinned to the corner's own
# to leave one run in each folder.
$(PLOTS_BUILD)/droop_tt.log: benches/droop.sp meas/droop.tcl $(PLOTS_INPUTS)
	$(call plots_run,droop --corner tt --at temp=70 --at vdd=1.8)

$(PLOTS_BUILD)/droop_ff_hot.log: benches/droop.sp meas/droop.tcl $(PLOTS_INPUTS)
	$(call plots_run,droop --corner ff_hot --at temp=70 --at vdd=1.98)

$(PLOTS_BUILD)/settle_tt.log: benches/settle.sp meas/settle.tcl $(PLOTS_INPUTS)
	$(call plots_run,settle --corner tt)

$(PLOTS_BUILD)/settle_ss_hot.log: benches/settle.sp meas/settle.tcl $(PLOTS_INPUTS)
	$(call plots_run,settle --corner ss_hot)

# pictures
doc/step_response.png: $(PLOTS_BUILD)/step_tt.log doc/plots.py $(PLOTS_VENV)/installed
	$(PLOTS_PYTHON) doc/plots.py step_response $(PLOTS_BUILD)/step_tt $@

doc/droop.png: $(PLOTS_BUILD)/droop_tt.log $(PLOTS_BUILD)/droop_ff_hot.log doc/plots.py $(PLOTS_VENV)/installed
	$(PLOTS_PYTHON) doc/plots.py droop tt=$(PLOTS_BUILD)/droop_tt ff_hot=$(PLOTS_BUILD)/droop_ff_hot $@

doc/settling.png: $(PLOTS_BUILD)/settle_tt.log $(PLOTS_BUILD)/settle_ss_hot.log doc/plots.py $(PLOTS_VENV)/installed
	$(PLOTS_PYTHON) doc/plots.py settling tt=$(PLOTS_BUILD)/settle_tt ss_hot=$(PLOTS_BUILD)/settle_ss_hot $@

# The sweep takes over an hour, so it is never run from here: its table is read when it exists,
# and the table recorded in the supply ripple document otherwise.
doc/ripple.png: doc/ripple.rst $(wildcard $(RIPPLE_BUILD)/sweep.txt) doc/plots.py $(PLOTS_VENV)/installed
	$(PLOTS_PYTHON) doc/plots.py ripple $(RIPPLE_BUILD)/sweep.txt doc/ripple.rst $(RIPPLE_FREQUENCIES) $@

doc/gain_linearity.png: $(PLOTS_MODEL_SWEEP) doc/plots.py $(PLOTS_VENV)/installed
	$(PLOTS_PYTHON) doc/plots.py gain_linearity $< $@
