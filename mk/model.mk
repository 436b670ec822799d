# Real-number model of the DAC

MODEL_BUILD := build/model
MODEL_SOURCES := model/idac_model_tb.sv model/idac_model.sv logic/idac_digital.sv

.PHONY: model model-gradient

model: $(MODEL_BUILD)/idac_model.vvp

# Compile the model with its code sweep
# The logic's always_comb loops make Icarus print a "sorry" that is harmless,
# so the log keeps them and only other messages stop the build.
$(MODEL_BUILD)/idac_model.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -s idac_model_tb -o $@ $(MODEL_SOURCES) 2> $(MODEL_BUILD)/iverilog.log || { cat $(MODEL_BUILD)/iverilog.log; rm -f $@; exit 1; }
	@! grep -v 'sorry: constant selects in always_\* processes' $(MODEL_BUILD)/iverilog.log | grep . || { rm -f $@; exit 1; }

# Linear and parabolic gradients over the drawn placement, against a raster order
model-gradient:
	python3 tools/idac_gradient.py --out $(MODEL_BUILD)/gradient
