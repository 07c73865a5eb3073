source [file join [file dirname [info script]] .. lib measure.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set flo 2.4e9
set level 0.2
set stop [expr {100 / $flo}]

# carrier of OUTP - OUTN over LO cycles 1 to 100
lassign [measure::read_columns [file join $folder gain_out.dat] 6] time out - gate_p - gate_n
lassign [measure::dft_bin $time $out $flo 0 $stop] amplitude
puts [format "conv_db = %.4f" [expr {20 * log10($amplitude / $level)}]]

# supply power and common modes, averaged over the same window
lassign [measure::read_columns [file join $folder gain_cm.dat] 12] cm_time supply - qcm - vcmq - fcm - vcmf - first
set current [measure::mean $cm_time $supply 0 $stop]
puts [format "power_mw = %.4f" [expr {-$current * $vdd * 1e3}]]
set q [measure::mean $cm_time $qcm 0 $stop]
set qtarget [measure::mean $cm_time $vcmq 0 $stop]

# share of each LO cycle with both switch pairs off, and with both on: both gates under, or both
# over, VCMQ plus the threshold of an on switch at the operating point, where the quad is static
lassign [measure::read_columns [file join $folder gain_vth.dat] 2] - vth
set threshold [measure::switch_threshold $qtarget [lindex $vth 0] $vdd]
puts [format "switch_threshold_v = %.4f" $threshold]
puts [format "nonconducting_pct = %.3f" [measure::both_below_pct $time $gate_p $gate_n $threshold 0 $stop]]
puts [format "overlap_pct = %.3f" [measure::both_above_pct $time $gate_p $gate_n $threshold 0 $stop]]

puts [format "gm_cm_err_mv = %.3f" [measure::cm_error_mv [list $q] $qtarget]]
set ftarget [measure::mean $cm_time $vcmf 0 $stop]
set ota1 [measure::mean $cm_time $first 0 $stop]
set ota2 [measure::mean $cm_time $fcm 0 $stop]
puts [format "filter_cm_err_mv = %.3f" [measure::cm_error_worst_mv [list [list $ota1] $ftarget [list $ota2] $ftarget]]]

# smallest VDS - VDSAT of the fold devices and sinks over the LO cycles
lassign [measure::read_columns [file join $folder gain_margin.dat] 8] time fold_p - fold_n - sink_p - sink_n
puts [format "fold_margin_mv = %.1f" [expr {1e3 * min([tcl::mathfunc::min {*}$fold_p], [tcl::mathfunc::min {*}$fold_n])}]]
puts [format "sink_margin_mv = %.1f" [expr {1e3 * min([tcl::mathfunc::min {*}$sink_p], [tcl::mathfunc::min {*}$sink_n])}]]
