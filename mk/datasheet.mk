# Datasheet tables and plots

# SIGNOFF_OUT lists the signoff output folders, and each configuration is read from the first that
# holds a report of it. RUN names the runs in the generated text, for example
# RUN="clean-clone .ci/run of 0c0edef on 2026-12-21".
SIGNOFF_OUT ?= build/signoff
RUN ?=

.PHONY: datasheet
datasheet:
	@python3 tools/datasheet.py $(if $(RUN),--run "$(RUN)") --signoff-out $(SIGNOFF_OUT)
