# Timing of the routed counter at one corner, extracted afresh with that corner's RC rules

read_db $::env(ITD_ODB)
read_liberty $::env(ITD_LIB)
set ::clock_tree_built 1
read_sdc $::env(ITD_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(ITD_RC_RULES)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every endpoint constrained
check_setup -verbose

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# the routed design's antennas
check_antennas
