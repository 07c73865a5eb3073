source [file join [file dirname [info script]] .. lib measure.tcl]

# tones at 4 and 6 MHz, products at 2 and 8 MHz, over a 1 us window after 500 ns of settling
set worst {}
foreach code {0 32 63} {
    set path [file join $env(SIGNOFF_DIR) im3_code$code]
    lassign [measure::read_columns $path 2] time out
    lassign [measure::tone_amplitudes $time $out {4e6 6e6 2e6 8e6} 500e-9 1.5e-6] tone1 tone2 low high
    set im3 [measure::im3_dbc $tone1 $tone2 $low $high]
    puts [format "im3_code%d_dbc = %.3f" $code $im3]
    if {$code == 32} {
        puts [format "tone_mv = %.3f" [expr {1e3 * ($tone1 + $tone2) / 2}]]
    }
    if {$worst eq "" || $im3 > $worst} {
        set worst $im3
    }
}
puts [format "im3_dbc = %.3f" $worst]
