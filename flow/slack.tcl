# WORST SLACK AT ONE CORNER
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

set corner $::env(CORNER)
puts [format "setup_slack_%s_ns = %.3f" $corner [worst_slack -max]]
puts [format "hold_slack_%s_ns = %.3f" $corner [worst_slack -min]]
