# Routing and antenna checks

read_db $::env(REPORT_ODB)

# Check the routed wires
drt::check_drc -output_file $::env(REPORT_DIR)/drc.rpt
check_antennas -report_file $::env(REPORT_DIR)/antenna.rpt
