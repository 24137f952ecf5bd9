# Port delays count from the clock as the built tree delivers it, so read
# the constraints again with propagated clocks before repairing timing.
# SDC_FILE is no longer set at this stage.
set ::clock_tree_built 1
source $::env(VREF_TRIM_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
