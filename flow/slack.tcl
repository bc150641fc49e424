# Worst setup and hold slack of the routed logic at one corner
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)

# sign-off derate, whatever the SDC holds
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set sta_recovery_removal_checks_enabled 1

# constraints in force
if { [llength [get_clocks -quiet clk_h]] != 1 } {
  error "clock clk_h is not defined"
}
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if { $problems ne "" } {
  error "check_setup: $problems"
}

# worst slack, ns
foreach {check min_max} {setup max hold min} {
  set slack [sta::worst_slack_cmd $min_max]
  if { ![string is double -strict $slack] || abs($slack) > 1e-3 } {
    error "no constrained $check path (worst slack $slack)"
  }
  puts [format "slack %s %.4f" $check [expr { $slack * 1e9 }]]
}
