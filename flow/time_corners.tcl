# Routed timing of the control logic at the slow and the fast corner
# The flow's metrics give one slack over both corners, so this session times
# each corner in its own scene on the flow's parasitics. The environment
# names the files.
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB) { read_liberty -corner $corner $library }
}
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(SLOW_SPEF)
read_spef -corner fast $::env(FAST_SPEF)

# List what the constraints leave untimed
check_setup -verbose

# Print the die and the cells that are no fillers
set block [ord::get_db_block]
set die [$block getDieArea]
set microns [expr {double([$block getDefUnits])}]
set cells 0
foreach instance [$block getInsts] {
  if {![[$instance getMaster] isFiller]} { incr cells }
}
puts [format "layout %.2f x %.2f um, %d cells" \
  [expr {[$die dx] / $microns}] [expr {[$die dy] / $microns}] $cells]

# Print worst slacks in ns
foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack -corner $corner -$side]
    puts [format "corner %s %s_slack_ns = %.4f" $corner $check $slack]
    report_checks -corner $corner -path_delay $side -format full_clock -digits 4
  }
}
