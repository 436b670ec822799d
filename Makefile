# fagsteer_idac build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
CELLS := $(patsubst $(BUILD)/xschem/%,$(BUILD)/cells/%,$(NETLISTS))

.PHONY: all netlists cells stimulus hv arrays clean test check demo

all: netlists cells logic model stimulus hv layout extracted

include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/plots.mk

STIMULUS := $(foreach bench,function sine step glitch test_mode,$(BUILD)/benches/stim_$(bench).sp)

stimulus: $(STIMULUS)

# Write the whole-DAC bench sources
$(STIMULUS) &: tools/idac_stimulus.py
	python3 tools/idac_stimulus.py --out $(BUILD)/benches

# Write the step bench's save and measure lines for every hv device
HV_NETLISTS := spice/idac_top.sp $(wildcard spice/*.sp) benches/include/whole.sp $(wildcard benches/include/*.sp) $(CELLS)
HV_STRESS := $(foreach file,step_hv_save.sp step_hv_measure.sp step_hv_pairs.txt,$(BUILD)/benches/$(file))

hv: $(HV_STRESS)

$(HV_STRESS) &: tools/hv_stress.py $(HV_NETLISTS)
	python3 tools/hv_stress.py spice/idac_top.sp benches/include/whole.sp $(CELLS) --out $(BUILD)/benches

# Regenerate the array schematics after a change to their generator
arrays:
	python3 tools/gen_arrays.py

test: all
	python3 -m pytest -q tests

# Every configuration in signoff/, whole
check: test
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

netlists: $(NETLISTS)

# Every leaf netlist as a subcircuit, for the decks and tools that include
# cells themselves (signoff/unary_array.toml lists the array alone)
# xschem comments out the subcircuit lines of a top-level netlist.
cells: $(CELLS)

$(BUILD)/cells/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $*' $@ && grep -q '^\.ends' $@

# Netlist each leaf schematic
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

clean:
	rm -rf $(BUILD)

# Whole DAC converting the full-scale sine at typical
demo:
	bash tools/demo.sh

# Block benches, at typical unless told (make long-cell_path CORNER=slow_cold)
CORNER ?= tt
SAMPLES ?= 0
long-%: all
	signoff sim benches/long.toml $* --corner $(CORNER) --samples $(SAMPLES) --out $(BUILD)/long/$*
