source [file join [file dirname [info script]] .. lib measure.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set flo 2.4e9

# tones at f_LO -+ 4 and 6 MHz, products at -+ 2 and 8 MHz, over 1 us after 500 ns of settling
lassign [measure::read_columns [file join $folder im3_running.dat] 6] time out - gate_p - gate_n
lassign [measure::rf_im3_dbc $time $out $flo 4e6 6e6 500e-9 1.5e-6] lower upper worst
puts [format "im3_lower_dbc = %.3f" $lower]
puts [format "im3_upper_dbc = %.3f" $upper]
puts [format "im3_running_dbc = %.3f" $worst]
lassign [measure::tone_amplitudes $time $out [list [expr {$flo - 4e6}] [expr {$flo + 4e6}]] 500e-9 1.5e-6] low high
puts [format "tone_mv = %.3f" [expr {1e3 * ($low + $high) / 2}]]

# gate overlap and gap against the switch threshold at the operating point
lassign [measure::read_columns [file join $folder im3_running_vth.dat] 4] - vth - vcmq
set threshold [measure::switch_threshold [lindex $vcmq 0] [lindex $vth 0] $vdd]
puts [format "switch_threshold_v = %.4f" $threshold]
puts [format "nonconducting_pct = %.3f" [measure::both_below_pct $time $gate_p $gate_n $threshold 500e-9 1.5e-6]]
puts [format "overlap_pct = %.3f" [measure::both_above_pct $time $gate_p $gate_n $threshold 500e-9 1.5e-6]]
