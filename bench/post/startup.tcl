source [file join [file dirname [info script]] .. lib measure.tcl]

# settling of one copy: both bias cores within 5% of their final values, both common modes within 50 mV
proc settle {path from} {
    lassign [measure::read_columns $path 8] time core - reference - filter - quad
    set times {}
    foreach current [list $core $reference] {
        set final [lindex $current end]
        lappend times [measure::settle_time $time $current $final [expr {0.05 * abs($final)}] $from]
    }
    lappend times \
        [measure::settle_time $time $filter 0 0.05 $from] \
        [measure::settle_time $time $quad 0 0.05 $from]
    return [tcl::mathfunc::max {*}$times]
}

set ramp [settle [file join $env(SIGNOFF_DIR) startup_ramp.dat] 1e-6]
set held [settle [file join $env(SIGNOFF_DIR) startup_held.dat] 0]
puts [format "settle_ramp_us = %.3f" [expr {$ramp * 1e6}]]
puts [format "settle_held_us = %.3f" [expr {$held * 1e6}]]
puts [format "settle_us = %.3f" [expr {max($ramp, $held) * 1e6}]]
