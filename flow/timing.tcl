# after-route timing of one corner, read back by figures.py
foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIBERTY FLOW_SDC FLOW_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics that the flow extracted from the routed design
read_spef $results/6_final.spef

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# every endpoint constrained
set setup_check $::env(FLOW_REPORT).check_setup
check_setup -verbose > $setup_check
if { [file size $setup_check] > 0 } {
  error "check_setup is not clean at corner $::env(FLOW_CORNER), see $setup_check"
}

# a design with no timed path would report an infinite slack
foreach delay {max min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $delay]]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "no $delay path is timed at corner $::env(FLOW_CORNER)"
  }
}

set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
close $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 >> $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 >> $::env(FLOW_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(FLOW_REPORT)
report_worst_slack -max -digits 4 >> $::env(FLOW_REPORT)
report_worst_slack -min -digits 4 >> $::env(FLOW_REPORT)
