LAYOUT_BUILD := build/layout
LAYOUT_SCRIPT := layout/jamdel_amplifier.tcl
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-plot

layout: $(LAYOUT_BUILD)/jamdel_amplifier.gds

# Magic writes the GDS last, so a script that stops early leaves no file behind.
$(LAYOUT_BUILD)/jamdel_amplifier.gds: $(LAYOUT_SCRIPT)
	mkdir -p $(@D)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT_BUILD)/jamdel_amplifier.log 2>&1
	test -s $@ || { tail -20 $(LAYOUT_BUILD)/jamdel_amplifier.log; exit 1; }

layout-plot: doc/amplifier_layout.png

doc/amplifier_layout.png: $(LAYOUT_BUILD)/jamdel_amplifier.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@
