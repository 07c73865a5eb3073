source [file join [file dirname [info script]] .. lib measure.tcl]

# input-referred noise at codes 0, 32 and 63; the worst is the figure
set worst {}
foreach code {0 32 63} {
    lassign [measure::read_columns [file join $env(SIGNOFF_DIR) noise_code$code] 2] noise gain
    set noise [lindex $noise 0]
    set gain [lindex $gain 0]
    puts [format "input_nv_code%d = %.3f" $code $noise]
    if {$worst eq "" || $noise > $worst} {
        set worst $noise
        set worst_gain $gain
    }
}
puts [format "input_nv = %.3f" $worst]

# the 100 ohm load's own noise, referred to the input and kept apart
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set load [expr {sqrt(4 * 1.380649e-23 * $kelvin * 100) / $worst_gain * 1e9}]
puts [format "load_nv = %.3f" $load]

# estimate: the static quad's own share at code 32, times sqrt 2 for the two switch pairs that take turns
lassign [measure::read_columns [file join $env(SIGNOFF_DIR) noise_code32] 2] - gain
set devices [measure::device_noise [file join $env(SIGNOFF_DIR) noise_devices32] {onoise.m.xdut.xquad.x*.msky130_fd_pr__nfet_01v8}]
set quad [expr {sqrt(2) * $devices / [lindex $gain 0] * 1e9}]
puts [format "mixer_estimate_nv = %.3f" $quad]
