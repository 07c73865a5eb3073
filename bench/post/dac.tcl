source [file join [file dirname [info script]] .. lib measure.tcl]

# static output at two input levels and three codes
set channel [open [file join $env(SIGNOFF_DIR) dac_points.txt]]
set points [dict create]
foreach line [split [string trim [read $channel]] \n] {
    lassign $line kind key value
    dict set points $kind [measure::number $key "point"] [measure::number $value "output of $kind $key"]
}
close $channel
lassign [measure::dac_step [dict get $points gain] [dict get $points code]] step range offset
puts [format "dac_step_dc_mv = %.4f" $step]
puts [format "dac_range_dc_mv = %.3f" $range]
puts [format "offset_dc_mv = %.3f" $offset]
