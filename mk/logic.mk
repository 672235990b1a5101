# Calibration logic

LOGIC_CORE := $(ROOT)/rtl/cal_fsm.sv
LOGIC_RTL := $(LOGIC_CORE) $(ROOT)/rtl/cal_fsm_cosim.sv
LOGIC_TB := $(ROOT)/tb/analog_model.sv $(ROOT)/tb/cal_fsm_tb.sv
COSIM_LIB := $(BUILD)/cosim/cal_fsm_cosim.so
LOGIC_BENCH := $(BUILD)/logic/obj/cal_fsm_tb
RESET_TB := $(ROOT)/tb/cal_fsm_reset_tb.sv
RESET_TEST := $(BUILD)/logic_reset/cal_fsm_reset_tb.vvp

.PHONY: cosim logic-lint logic-bench logic-reset

cosim: $(COSIM_LIB)

logic-lint:
	@echo "logic-lint: verilator -Wall on rtl"
	@verilator --lint-only --quiet -Wall --top-module cal_fsm_cosim $(LOGIC_RTL)

# Rename the library by hand because vlnggen only names its output after a
# source ending in .v, and check for it because vlnggen exits 0 on errors.
$(COSIM_LIB): $(LOGIC_RTL) | logic-lint
	@echo "cosim: building $@"
	@rm -rf $(BUILD)/cosim
	@mkdir -p $(BUILD)/cosim
	@cd $(BUILD)/cosim && ngspice vlnggen -- $(LOGIC_RTL) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $(BUILD)/cosim/.so \
		|| { cat $(BUILD)/cosim/vlnggen.log; echo "cosim: vlnggen made no library" >&2; exit 1; }
	@mv $(BUILD)/cosim/.so $@
	@echo "cosim: done"

$(LOGIC_BENCH): $(LOGIC_CORE) $(LOGIC_TB) | logic-lint
	@echo "logic-bench: building"
	@mkdir -p $(BUILD)/logic
	@verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps --top-module cal_fsm_tb \
		--Mdir $(BUILD)/logic/obj -o cal_fsm_tb $(LOGIC_CORE) $(LOGIC_TB) \
		> $(BUILD)/logic/build.log 2>&1 || { cat $(BUILD)/logic/build.log; exit 1; }

# Drop the line Verilator prints after $finish so that the figure line comes last
logic-bench: $(LOGIC_BENCH)
	@echo "logic-bench: running"
	@cd $(BUILD)/logic && { $(LOGIC_BENCH) +verilator+quiet > bench.log 2>&1; status=$$?; \
		grep -v 'Verilog [$$]finish' bench.log; exit $$status; }

$(RESET_TEST): $(LOGIC_CORE) $(RESET_TB)
	@echo "logic-reset: building"
	@mkdir -p $(BUILD)/logic_reset
	@iverilog -g2012 -s cal_fsm_reset_tb -o $@ $(LOGIC_CORE) $(RESET_TB) \
		> $(BUILD)/logic_reset/build.log 2>&1 || { cat $(BUILD)/logic_reset/build.log; rm -f $@; exit 1; }

logic-reset: $(RESET_TEST)
	@echo "logic-reset: running"
	@cd $(BUILD)/logic_reset && vvp -n $(RESET_TEST)
