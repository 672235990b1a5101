# Routed timing at one corner

read_liberty $::env(REPORT_LIB)
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# Extract parasitics with the corner's RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REPORT_RC_RULES)
write_spef $::env(REPORT_DIR)/routed.spef
read_spef $::env(REPORT_DIR)/routed.spef

# Write the worst setup and hold paths of each group
report_checks -path_delay max -group_path_count 5 -digits 4 > $::env(REPORT_DIR)/setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $::env(REPORT_DIR)/hold.rpt
