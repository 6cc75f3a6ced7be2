# Routed restria_search at one corner, with 5% on every delay
read_db $env(RESULTS)/6_final.odb
read_liberty $env(LIBERTY)
read_spef $env(RESULTS)/6_final.spef
read_sdc $env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "setup_violations = [sta::endpoint_violation_count max]"
puts "hold_violations = [sta::endpoint_violation_count min]"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
