# Coincidence front end

ROOT := $(abspath .)
BUILD := $(ROOT)/build

.PHONY: all test clean
all:

include $(sort $(wildcard mk/*.mk))

clean:
	rm -rf $(BUILD)
