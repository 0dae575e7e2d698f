# the slow or the fast Liberty alone, one corner a session
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_RESULTS)/6_final.odb
read_sdc $::env(SLACK_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "slack $::env(SLACK_CORNER) setup [sta::worst_slack -max]"
puts "slack $::env(SLACK_CORNER) hold [sta::worst_slack -min]"
