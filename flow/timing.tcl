#------------------------------------------------------------------
# timing.tcl  routed search logic at one Liberty corner
#------------------------------------------------------------------
# openroad -exit flow/timing.tcl with LIBERTY, ODB, SDC, RCX_RULES and DERATE in the environment
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)

# parasitics from the routed wires
extract_parasitics -ext_model_file $::env(RCX_RULES)

# on-chip variation, early and late
set derate [expr {$::env(DERATE) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]
set_propagated_clock [all_clocks]

puts "setup_slack_ns [sta::worst_slack_cmd max]"
puts "hold_slack_ns [sta::worst_slack_cmd min]"
