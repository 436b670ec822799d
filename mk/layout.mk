# Drawn unary array

PDK_ROOT ?= /opt/pdk
LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout: $(LAYOUT_BUILD)/unary_array.gds $(LAYOUT_BUILD)/unary_array_lvs.spice

$(LAYOUT_BUILD)/unary_array_feed.sp: $(LAYOUT_BUILD)/unary_array.gds

# Draw the array with the kit's device generators
# Magic runs in the build folder, where the generated device cells land.
$(LAYOUT_BUILD)/unary_array.gds: layout/unary_array.tcl
	@rm -rf $(LAYOUT_BUILD)
	@mkdir -p $(LAYOUT_BUILD)
	OUT_DIR=$(abspath $(LAYOUT_BUILD)) PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	@grep "^unary_array:" $(LAYOUT_BUILD)/magic.log
	@test -s $@

# Leave the wire estimates out of the netlist that LVS compares
# The schematic keeps them for the runs that still simulate it, and the
# drawn array brings its own wiring.
$(LAYOUT_BUILD)/unary_array_lvs.spice: build/xschem/unary_array.spice $(LAYOUT_BUILD)/unary_array.gds
	grep -v ' cparasitic ' $< > $@

# Picture of the drawn array for the documents
layout-plot: $(LAYOUT_BUILD)/unary_array.gds
	$(PYTHON_EXE) tools/plot_layout.py $< doc/plots/unary_array_layout.png
