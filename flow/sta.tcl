set corner $::env(CORNER)

read_db $::env(RESULTS)/6_final.odb
foreach lib $::env(LIB_FILES) {
  read_liberty $lib
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The flow's rules hold one typical set, so the slow corner takes every R and C of it 11%
# high and the fast corner 11% low.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_FACTOR) -cc_factor $::env(RC_FACTOR) -gndc_factor $::env(RC_FACTOR)
set spef $::env(RESULTS)/6_final_$corner.spef
write_spef $spef
read_spef $spef

# CONSTRAINTS
with_output_to_variable problems {
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}
if { [string trim $problems] ne "" } {
  puts $problems
  error "the constraints leave paths untimed at $corner"
}

# SLACK
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3

set figures [open $::env(FIGURES) a]
puts $figures [format "setup_slack_ns = %.3f" [sta::worst_slack -max]]
puts $figures [format "hold_slack_ns = %.3f" [sta::worst_slack -min]]

# VIOLATIONS
# Detailed routing leaves its markers in the database. A missing category means that the
# database did not come from the router, so it stops the run.
if { $corner eq "slow" } {
  set block [ord::get_db_block]
  set category [$block findMarkerCategory DRC]
  if { $category eq "NULL" || $category eq "" } {
    error "6_final.odb has no routing markers"
  }
  set routing [$category getMarkerCount]
  set antenna [check_antennas -report_file $::env(RESULTS)/antenna.rpt]
  puts "routing violations: $routing, antenna violations: $antenna"
  puts $figures "violations = [expr {$routing + $antenna}]"
}
close $figures
