# Calibration logic constraints

current_design cal_fsm

# Clock
create_clock -name CLK -period 10.0 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# Derate every delay by 5 % either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Boundary cells of the row netlist
set inputs [list RST_N DEC_ONE DEC_STROBE WIDTH_DONE]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports $inputs]
set_load 0.005 [all_outputs]

# Port budgets of a fifth of the period
set_input_delay 2.0 -clock CLK [get_ports $inputs]
set_output_delay 2.0 -clock CLK [all_outputs]
