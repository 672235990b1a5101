# OpenROAD flow of the calibration logic

.PHONY: flow

flow:
	@python3 $(ROOT)/flow/run.py --work $(BUILD)/flow
