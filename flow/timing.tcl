# ilfd_trim timing at one corner

# Load the routed block with one corner's Liberty
read_liberty $::env(TIMING_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Check the constraints
puts "== check_setup"
check_setup -verbose

# Worst paths of each group, worst first
puts "== setup paths"
report_checks -path_delay max -sort_by_slack -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4
puts "== hold paths"
report_checks -path_delay min -sort_by_slack -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4

# Worst slack
puts "== worst slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
