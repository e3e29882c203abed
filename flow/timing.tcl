# Trim register timing at one corner

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Set the 5% derate, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# List unconstrained endpoints and unclocked registers
check_setup -verbose

# List slew, load and fanout violators
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3

# Print the worst slacks
puts "worst setup slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]] ns"
puts "worst hold slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]] ns"
