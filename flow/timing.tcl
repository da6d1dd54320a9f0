# Routed timing at one corner

# Load the final layout with one corner's Liberty
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

# Read the constraints as after the tree
# The SPEF is read again because the SDC sets port loads after it.
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
read_spef $::env(TIMING_SPEF)

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

# Print the worst slacks in ns
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
