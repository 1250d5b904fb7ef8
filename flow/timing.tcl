set results $::env(FLOW_RESULTS)
set corner $::env(STA_CORNER)

# routed design, one corner
read_db $results/6_final.odb
define_corners $corner
read_liberty -corner $corner $::env(STA_LIBERTY)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every input, output and register constrained
if { ![check_setup -verbose] } {
  error "the constraints leave part of the design untimed at $corner"
}

# worst slack
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) >= 1e29 } {
    error "no timed path at $corner"
  }
}
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap fanout}

# The fanout count crashes this OpenROAD unless the check types have been
# reported once in the session, so the report comes first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set design_rules [expr {[sta::max_slew_violation_count] \
  + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]

# figures
set out [open $::env(STA_FIGURES) w]
puts $out [format "clock_period_ns = %.4f" [get_property [get_clocks clk] period]]
puts $out [format "setup_%s_ns = %.4f" $corner $setup]
puts $out [format "hold_%s_ns = %.4f" $corner $hold]
puts $out "design_rules_$corner = $design_rules"
close $out
