# Timing repair after clock tree synthesis

# Repair works on the project's own SDC rather than the flow's rewritten copy. SDC_FILE is unset
# at this stage, so the config passes the path as CORBIT_CTRL_SDC. Reading it recreates TCK as an
# ideal clock, so the tree is propagated again.
read_sdc $::env(CORBIT_CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after timing repair failed: $message"
}
check_placement -verbose
