set corner $::env(JUDGE_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)
foreach library $libraries {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# 5% derate on cells and wires
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

puts "corner $corner [join [lmap library $libraries { file tail $library }] ,]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# lock window sides with both clocks' edges together at the ports
proc rise_arrival { pattern } {
  set pins [get_pins $pattern]
  if { [llength $pins] != 1 } {
    error "[llength $pins] pins match $pattern"
  }
  return [get_property $pins arrival_max_rise]
}
set early [expr { [rise_arrival lock_window.ref_late_seen*/D] - [rise_arrival lock_window.ref_late_seen*/CLK] }]
set late [expr { [rise_arrival lock_window.ref_seen*/CLK] - [rise_arrival lock_window.ref_seen*/D] }]
puts [format "lock window early %.4f late %.4f" $early $late]
