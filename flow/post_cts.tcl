# Port budgets count from the built tree's mean arrival, so the SDC is read again before repair.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after timing repair failed: $message"
}
check_placement -verbose
