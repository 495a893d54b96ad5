# ----------------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
# ----------------------------------------------------------------------------
# SDC_FILE is unset at this stage, so the constraints come in as DONBIA_SDC.
set ::clock_tree_built 1
source $::env(DONBIA_SDC)

estimate_parasitics -placement
repair_timing_helper

source $::env(DONBIA_PAD_TIES)
detailed_placement
check_placement -verbose
