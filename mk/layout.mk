# Drawn unary array

PDK_ROOT ?= /opt/pdk
LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

EXTRACT_BUILD := build/merged

.PHONY: layout layout-plot extracted

layout: $(LAYOUT_BUILD)/unary_array.gds

extracted: $(EXTRACT_BUILD)/unary_array.spice

$(LAYOUT_BUILD)/unary_array_feed.sp $(LAYOUT_BUILD)/unary_array_straps.txt: $(LAYOUT_BUILD)/unary_array.gds

# Draw the array with the kit's device generators
# Magic runs in the build folder, where the generated device cells land.
$(LAYOUT_BUILD)/unary_array.gds: layout/unary_array.tcl
	@rm -rf $(LAYOUT_BUILD)
	@mkdir -p $(LAYOUT_BUILD)
	OUT_DIR=$(abspath $(LAYOUT_BUILD)) PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	@grep "^unary_array:" $(LAYOUT_BUILD)/magic.log
	@test -s $@

# Extract the drawn array and merge each device's fingers back
# Magic writes every finger as its own device; the merge gives each
# schematic device its fingers' summed junctions under its own name, so
# that probes and CPU time stay the schematic's. The configurations
# simulate the merged netlist.
$(LAYOUT_BUILD)/unary_array_magic.spice: layout/unary_array_extract.tcl $(LAYOUT_BUILD)/unary_array.gds
	@rm -rf $(LAYOUT_BUILD)/extfiles
	OUT_DIR=$(abspath $(LAYOUT_BUILD)) PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $(LAYOUT_BUILD)/extract.log 2>&1 || { tail -20 $(LAYOUT_BUILD)/extract.log; exit 1; }
	@grep -q "^unary_array: extracted" $(LAYOUT_BUILD)/extract.log || { tail -20 $(LAYOUT_BUILD)/extract.log; exit 1; }
	@test -s $@

$(EXTRACT_BUILD)/unary_array.spice: $(LAYOUT_BUILD)/unary_array_magic.spice build/cells/unary_array.spice tools/merge_extracted.py
	@mkdir -p $(@D)
	python3 tools/merge_extracted.py $< build/cells/unary_array.spice $@ --straps $(LAYOUT_BUILD)/unary_array_straps.txt

# Picture of the drawn array for the documents
# The picture is drawn by matplotlib, which the EDA python lacks, so it runs
# in python3, which also reaches KLayout's module.
layout-plot: $(LAYOUT_BUILD)/unary_array.gds
	python3 tools/plot_layout.py $< $(PLOTS)/unary_array_layout.png
