# one corner loaded, as signoff judges it: that corner's Liberty and RC rules; the SDC sets the derate
read_liberty $::env(BAZLO_LIB)
read_db $::env(BAZLO_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BAZLO_RCX)

set ::clock_tree_built 1
source $::env(BAZLO_SDC)
sta::set_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
