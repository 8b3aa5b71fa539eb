# Slack of the routed logic at one of the kit's corners. Each corner gets a
# session of its own, because with both loaded a divided clock's latency
# mixes them.
set corner $::env(FLOW_CORNER)
set liberty_key "[string toupper $corner]_LIB_FILES"

read_db $::env(RESULTS_DIR)/6_final.odb
foreach liberty $::env($liberty_key) {
  read_liberty $liberty
}
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures, in ns
puts "corner = $corner"
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
