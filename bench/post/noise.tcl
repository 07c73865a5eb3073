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

# Estimate of what the running quad adds to input_nv, at code 32; ngspice has no periodic noise
# analysis, so the deck takes the static quad's transfers at the LO's harmonics and this weighs them
# as an ideal square wave would.
set flo 2.4e9
set directory $env(SIGNOFF_DIR)
lassign [measure::read_columns [file join $directory noise_code32] 2] - gain
set gain [lindex $gain 0]

# Switches at 1 MHz: the static on-pair's share times sqrt 2 for the two pairs that take turns;
# half of that power is the static pair's, already in input_nv.
set listing [file join $directory noise_devices32]
set devices [measure::device_noise $listing {onoise.m.xdut.xquad.x*.msky130_fd_pr__nfet_01v8}]
set switch [expr {sqrt(2) * $devices / $gain * 1e9}]

# Switches at 2 f_LO: Q's capacitance closes their loop there, and the running quad brings that
# current to f_LO through its fundamental as it does the signal. Their current into the load against
# the signal's at 1 MHz (load impedance at 2 f_LO over its resistance), times sqrt 2 as above.
# Likely high: a running quad also keeps Q's baseband impedance, high, in that loop.
lassign [measure::read_columns [file join $directory noise_switch] 2] switch_freq load_ratio
measure::harmonic_transfers $switch_freq $load_ratio $flo
set switch_listing [file join $directory noise_devices_switch]
set switch_devices [measure::device_noise $switch_listing {onoise.m.xdut.xquad.x*.msky130_fd_pr__nfet_01v8}]
set switch_image [expr {sqrt(2) * $switch_devices / [lindex $load_ratio 0] / $gain * 1e9}]

# Folding: the current noise at Q (doublet, fold, sinks, loads, DAC, load CM amplifier) without its
# flicker part, taken as white up to the LO's harmonics. input_nv holds its baseband path alone; the
# running quad also folds its noise at 2 f_LO through the fundamental (image) and at 2n f_LO through
# harmonics 3, 5, 7 ... of an ideal square wave (fold). Q's capacitance shunts most of it there: each
# harmonic is weighed by the current that reaches the load from a current into Q, against 1 MHz, with
# the quad static; the last one, at 14 f_LO, stands for those above. The load's current leaves out
# the channel's own output capacitance, which takes a further 2 % at 2 f_LO to 15 % at 14 f_LO.
lassign [measure::read_columns [file join $directory quad_transfer] 2] freqs transfers
set transfers [measure::harmonic_transfers $freqs $transfers $flo]
set white [expr {[measure::white_noise $listing {onoise*.xdut.xgm.* onoise*.xdut.xdac.* onoise*.xdut.xcmfb.*}] / $gain * 1e9}]
lassign [measure::square_fold $transfers] image harmonics
set image [expr {$white * sqrt($image)}]
set fold [expr {$white * sqrt($harmonics)}]
foreach freq $freqs transfer $transfers {
    puts [format "quad_transfer_%dlo = %.4f" [expr {round($freq / $flo)}] $transfer]
}
puts [format "q_white_nv = %.3f" $white]
puts [format "mixer_switch_nv = %.3f" $switch]
puts [format "mixer_switch_image_nv = %.3f" $switch_image]
puts [format "mixer_image_nv = %.3f" $image]
puts [format "mixer_fold_nv = %.3f" $fold]
puts [format "mixer_estimate_nv = %.3f" [expr {sqrt($switch ** 2 + $switch_image ** 2 + $image ** 2 + $fold ** 2)}]]
