# ----------------------------------------------------------------------------
# report.tcl    Slack of the routed sequencer at both corners
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/5_route.odb
read_sdc $::env(SEQUENCER_ROOT)/flow/test_sequencer.sdc
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Parasitics of the routed nets
# ----------------------------------------------------------------------------

source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $results/5_route.spef
read_spef $results/5_route.spef

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

check_setup -verbose

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

foreach corner {slow fast} {
  puts "slack $corner setup [worst_slack -max -corner $corner]"
  puts "slack $corner hold [worst_slack -min -corner $corner]"
}
