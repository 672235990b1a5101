# Bench stimulus and tests

STIMULUS := benches/stimulus/function_triggers.inc benches/stimulus/window_triggers.inc \
	benches/stimulus/threshold_ramp.inc

.PHONY: stimulus test
all: cosim stimulus

# Regenerate the committed stimulus and fail if it differs from what is committed
stimulus:
	@mkdir -p $(BUILD)/stimulus
	@python3 benches/post/schedule.py $(BUILD)/stimulus > /dev/null
	@for file in $(STIMULUS); do \
		cmp -s $$file $(BUILD)/stimulus/$$(basename $$file) || { echo "stimulus: $$file differs from benches/post/schedule.py"; exit 1; }; \
	done
	@echo "stimulus: committed files match their generator"

test:
	python3 -m pytest -q tests

# Run the whole row at one corner (CORNER=tt) and print its decisions
CORNER ?= tt
ROW_DATA := $(BUILD)/signoff/coincidence.sim.function/spec/function/$(CORNER)/function.dat

.PHONY: row row-plot
row: all
	@python3 tools/row.py --corner $(CORNER)

# Plot the main waveforms of the last row run
row-plot:
	@python3 tools/plot_row.py $(ROW_DATA) $(BUILD)/row-$(CORNER).png --title "whole row, schematic, $(CORNER)"
