# One corner of the routed hop_logic: its Liberty, the extracted SPEF and the SDC

read_liberty $::env(HOP_LIBERTY)
read_db $::env(HOP_DB)
read_spef $::env(HOP_SPEF)
read_sdc $::env(HOP_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
puts "check_setup end"

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
