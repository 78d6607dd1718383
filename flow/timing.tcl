# Final timing at one corner

# load the routed design and its parasitics
read_liberty $::env(OVECIM_LIB)
read_db $::env(OVECIM_ODB)
read_spef $::env(OVECIM_SPEF)

# constrain against the built tree
set ::clock_tree_built 1
source $::env(OVECIM_SDC)
set_propagated_clock [all_clocks]

# stop on anything left untimed
if {![check_setup -verbose]} {
  error "check_setup found unconstrained or unclocked paths"
}

# The fanout violation count crashes OpenROAD unless a limit report has run
# first, so the report stays ahead of it.
report_check_types -max_slew -max_capacitance -max_fanout -violators

# print slack and violation counts
puts "setup_slack [format %.4f [worst_slack -max]]"
puts "hold_slack [format %.4f [worst_slack -min]]"
puts "setup_violations [sta::endpoint_violation_count max]"
puts "hold_violations [sta::endpoint_violation_count min]"
puts "slew_violations [sta::max_slew_violation_count]"
puts "capacitance_violations [sta::max_capacitance_violation_count]"
puts "fanout_violations [sta::max_fanout_violation_count]"

# report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
