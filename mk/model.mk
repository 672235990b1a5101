# Row model

MODEL_PARAMS := $(BUILD)/signoff/poisson_model/spec/model/tt/model_params.json
POISSON_WORKERS ?= 3

.PHONY: poisson

# Fit the model at tt through signoff, then score Poisson streams at five rates; too long for CI
poisson: extracted
	@echo "poisson: model bench at tt"
	@mkdir -p $(BUILD)/signoff
	@signoff sim signoff/coincidence.toml model --corner tt --samples 0 --out $(BUILD)/signoff/poisson_model \
		> $(BUILD)/signoff/poisson_model.log 2>&1 \
		|| { cat $(BUILD)/signoff/poisson_model.log; echo "poisson: the model bench failed" \
			| tee doc/records/poisson.txt; exit 1; }
	@rm -rf $(BUILD)/poisson
	@python3 model/poisson_run.py --params $(MODEL_PARAMS) --folder $(BUILD)/poisson --record doc/records/poisson.txt \
		--workers $(POISSON_WORKERS) --command "make poisson POISSON_WORKERS=$(POISSON_WORKERS)"
