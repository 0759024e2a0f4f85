# Timing of the routed tune_sar with one corner's Liberty alone
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_verilog $::env(RESULTS)/6_final.v
link_design $::env(DESIGN_NAME)
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "corner $::env(CORNER)"
