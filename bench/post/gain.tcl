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

# time per LO cycle with both switch gates under half the supply
set open [measure::both_below $time $gate_p $gate_n [expr {$vdd / 2}] 0 $stop]
puts [format "open_ps = %.2f" [expr {$open / 100 * 1e12}]]

# supply power and common modes, averaged over the same window
lassign [measure::read_columns [file join $folder gain_cm.dat] 12] time supply - qcm - vcmq - fcm - vcmf - first
set current [measure::mean $time $supply 0 $stop]
puts [format "power_mw = %.4f" [expr {-$current * $vdd * 1e3}]]
set q [measure::mean $time $qcm 0 $stop]
set qtarget [measure::mean $time $vcmq 0 $stop]
puts [format "gm_cm_err_mv = %.3f" [measure::cm_error_mv [list $q] $qtarget]]
set ftarget [measure::mean $time $vcmf 0 $stop]
set ota1 [measure::mean $time $first 0 $stop]
set ota2 [measure::mean $time $fcm 0 $stop]
puts [format "filter_cm_err_mv = %.3f" [measure::cm_error_worst_mv [list [list $ota1] $ftarget [list $ota2] $ftarget]]]

# smallest VDS - VDSAT of the fold devices and sinks over the LO cycles
lassign [measure::read_columns [file join $folder gain_margin.dat] 8] time fold_p - fold_n - sink_p - sink_n
puts [format "fold_margin_mv = %.1f" [expr {1e3 * min([tcl::mathfunc::min {*}$fold_p], [tcl::mathfunc::min {*}$fold_n])}]]
puts [format "sink_margin_mv = %.1f" [expr {1e3 * min([tcl::mathfunc::min {*}$sink_p], [tcl::mathfunc::min {*}$sink_n])}]]
