# Repair after the clock tree

# Read the constraints again once the tree is built, so that the port delays
# count from the registers' mean clock arrival. The flow has unset SDC_FILE by
# this stage, so the path comes under its own name.
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
estimate_parasitics -placement

# Repair setup and hold
repair_timing_helper
detailed_placement
check_placement -verbose
