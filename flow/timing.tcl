foreach name {LIBERTY RESULTS OUTPUT} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# an unconstrained design reports an infinite slack, which must not pass
set out [open $::env(OUTPUT) w]
foreach side {max min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) > 1e6} { error "no $side path is timed" }
  puts $out [format "%s %.4f" $side $slack]
}
close $out
