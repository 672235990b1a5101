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

# Run the whole row at tt and print its decisions
.PHONY: row
row: all
	signoff sim signoff/coincidence.toml function --corner tt
	@cat $(BUILD)/signoff/coincidence.sim.function/spec/function/tt/post.log
