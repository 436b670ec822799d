# Datasheet plots from a sign-off run

RUN ?= build/signoff/idac
PLOTS ?= doc/plots
PLOT_CORNERS := tt slow_cold fast_hot
PLOT_RUN_NAME := $(if $(RUN_NAME),--run "$(RUN_NAME)")

.PHONY: plots plot-transfer plot-sine plot-spectrum plot-step

plots: plot-transfer plot-sine plot-spectrum plot-step layout-plot

# Model over all codes at the worst seed of inl_model
plot-transfer:
	python3 tools/plot_transfer.py $(RUN) --png $(PLOTS)/model_transfer.png $(PLOT_RUN_NAME)

plot-sine:
	python3 tools/plot_sine.py $(RUN)/spec/sine/tt --png $(PLOTS)/sine_tt.png $(PLOT_RUN_NAME)

plot-spectrum:
	@for corner in $(PLOT_CORNERS); do \
	  python3 tools/plot_sine.py $(RUN)/spec/sine/$$corner --spectrum --png $(PLOTS)/sine_spectrum_$$corner.png $(PLOT_RUN_NAME) || exit 1; \
	done

plot-step:
	@for corner in $(PLOT_CORNERS); do \
	  python3 tools/plot_step.py $(RUN)/spec/step/$$corner --png $(PLOTS)/step_$$corner.png $(PLOT_RUN_NAME) || exit 1; \
	done
