# CONSTRAINTS WITH THE TREE
set ::clock_tree_built 1
source $::env(TRIM_ENGINE_SDC)
estimate_parasitics -placement

# REPAIR
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after the post-tree repair failed: $message"
}
check_placement -verbose
