# ==============================================================================
# post_cts.tcl  Timing repair on the built clock tree
# ==============================================================================

# SDC_FILE is cleared before this stage, so the path comes under its own name
set ::clock_tree_built 1
source $::env(ACACIA_SDC)

estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
