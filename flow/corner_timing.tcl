# One corner's Liberty alone on the routed logic, with its extracted parasitics and the SDC as
# written, derates included. run.py reads what this prints.
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb

# The SDC's port budgets follow the clock tree, so the parasitics come first, and again after the
# SDC's set_load.
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "corner $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
write_sdc -no_timestamp $::env(CORNER_SDC)

# PATHS FOR THE RECORD
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -to [get_ports {tx_data[*]}] -format end
report_checks -path_delay max -from [get_ports {rx_data[*]}] -format end
