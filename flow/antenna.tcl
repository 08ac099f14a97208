read_db $::env(RESULTS)/6_final.odb

set out [open $::env(OUTPUT) w]
puts $out [check_antennas -report_file $::env(REPORT)]
close $out
