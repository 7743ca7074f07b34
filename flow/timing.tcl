#------------------------------------------------------------------
# timing.tcl  routed search logic at one Liberty corner
#------------------------------------------------------------------
# openroad -exit flow/timing.tcl with LIBERTY, ODB, SDC, RCX_RULES and DERATE in the environment
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)

# parasitics from the routed wires
extract_parasitics -ext_model_file $::env(RCX_RULES)

set_propagated_clock [all_clocks]

# delay of the worst path of a kind, from its clock source to its endpoint
proc worst_endpoint {kind} {
  set ends [find_timing_paths -path_delay $kind -group_path_count 1]
  if {[llength $ends] == 0} { error "no $kind path" }
  return [get_property [lindex $ends 0] endpoint]
}
proc path_delay {kind endpoint} {
  set ends [find_timing_paths -path_delay $kind -to $endpoint -group_path_count 1]
  if {[llength $ends] == 0} { error "no $kind path to [get_full_name $endpoint]" }
  set points [get_property [lindex $ends 0] points]
  return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}
set late_end  [worst_endpoint max]
set early_end [worst_endpoint min]
set late_plain  [path_delay max $late_end]
set early_plain [path_delay min $early_end]

# on-chip variation, early and late
set derate [expr {$::env(DERATE) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]

# The derate is read back from the same two paths, so that a setting the
# tool did not apply shows as zero. Arrivals are single precision, so the
# figure is rounded to 0.01 %.
puts [format "derate_late_pct %.2f" [expr {100.0 * ([path_delay max $late_end] / $late_plain - 1.0)}]]
puts [format "derate_early_pct %.2f" [expr {100.0 * (1.0 - [path_delay min $early_end] / $early_plain)}]]

puts "setup_slack_ns [sta::worst_slack_cmd max]"
puts "hold_slack_ns [sta::worst_slack_cmd min]"
