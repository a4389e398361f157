# SIGN-OFF VIEW
# The routed block with the flow's own extraction, timed at the slow and fast corners; typical for power.
set results $::env(RESULTS_DIR)
define_corners slow fast typical
foreach corner {slow fast typical} variable {SLOW_LIB_FILES FAST_LIB_FILES TYP_LIB_FILES} {
  foreach library $::env($variable) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# SLACK
# Setup with recovery, hold with removal, worst of the two corners.
set setup {}
set hold {}
foreach corner {slow fast} {
  lappend setup [sta::worst_slack -max -corner $corner]
  lappend hold [sta::worst_slack -min -corner $corner]
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
puts "setup slack, slow and fast: $setup"
puts "hold slack, slow and fast: $hold"
check_setup -verbose

# ANTENNAS
set antennas [check_antennas]

# POWER
# Typical corner with the stock default activity: an estimate.
report_power -corner typical

puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
puts "antenna_violations = $antennas"
