package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model fit.tcl]
set pi [expr {acos(-1.0)}]
set binary [file join $here .. build model obj Vmodel_bench]

# Synthetic responses

# K / (1 + s/(Q w0) + s^2/w0^2) times an optional far pole, over log-spaced points
proc biquad_points {k f0 q {pole ""}} {
    set freqs {}
    set re {}
    set im {}
    for {set n 0} {$n <= 180} {incr n} {
        set f [expr {1e4 * 10 ** ($n / 40.0)}]
        set x [expr {$f / $f0}]
        set dr [expr {1 - $x * $x}]
        set di [expr {$x / $q}]
        if {$pole ne ""} {
            set y [expr {$f / $pole}]
            lassign [list [expr {$dr - $di * $y}] [expr {$di + $dr * $y}]] dr di
        }
        set d2 [expr {$dr * $dr + $di * $di}]
        lappend freqs $f
        lappend re [expr {$k * $dr / $d2}]
        lappend im [expr {-$k * $di / $d2}]
    }
    return [list $freqs $re $im]
}

proc series_points {levels coefficients} {
    set re {}
    set im {}
    foreach x $levels {
        lassign [fit::series_value $coefficients $x] r i
        lappend re $r
        lappend im $i
    }
    return [list $re $im]
}

set levels {-0.45 -0.36 -0.27 -0.18 -0.09 0 0.09 0.18 0.27 0.36 0.45}
set known [dict create a0 {1e-4 -2e-4} a1 {0.30 -0.05} a3 {-0.25 0.04} a5 {0.08 -0.01}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Receiver samples of tones {amplitude freq phase_rad}, each with the block mean's response
proc receiver_points {tones count step block_s n_block} {
    set times {}
    set i_values {}
    set q_values {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {5e-7 + $n * $step}]
        set i 0.0
        set q 0.0
        foreach tone $tones {
            lassign $tone a f p
            set x [expr {$::pi * $f * $block_s / $n_block}]
            set droop [expr {$x == 0 ? 1.0 : sin($n_block * $x) / ($n_block * sin($x))}]
            set i [expr {$i + $a * $droop * cos(2 * $::pi * $f * $t + $p)}]
            set q [expr {$q + $a * $droop * sin(2 * $::pi * $f * $t + $p)}]
        }
        lappend times $t
        lappend i_values $i
        lappend q_values $q
    }
    return [list $times $i_values $q_values]
}

# Biquad fit

test biquad-1 {a 12 MHz, Q 0.75 biquad with an inverting gain is recovered} -body {
    lassign [biquad_points -0.92 12e6 0.75] f r i
    set fitted [fit::biquad $f $r $i 30e6]
    list [near [dict get $fitted f0] 12e6 1e3] [near [dict get $fitted q] 0.75 1e-4] \
        [near [dict get $fitted gain] -0.92 1e-4]
} -result {1 1 1}

test biquad-2 {twice the corner is read as twice the corner, not the same} -body {
    lassign [biquad_points 1.0 24e6 0.6] f r i
    set fitted [fit::biquad $f $r $i 60e6]
    list [near [dict get $fitted f0] 24e6 2e3] [near [dict get $fitted q] 0.6 1e-4]
} -result {1 1}

test biquad-3 {a far pole at 300 MHz moves the corner by under 1% and reads as its delay} -body {
    lassign [biquad_points 0.9 12e6 0.7 300e6] f r i
    set fitted [fit::biquad $f $r $i 12e6]
    # a pole at p delays by about 1/(2 pi p) = 0.53 ns
    list [near [dict get $fitted f0] 12e6 0.12e6] [near [dict get $fitted q] 0.7 0.007] \
        [expr {[dict get $fitted error] < 0.01}] [near [dict get $fitted delay] 0.53e-9 0.03e-9]
} -result {1 1 1 1}

test biquad-4 {a band-pass response fails} -body {
    # 1 + s/(Q w0) H(s), a band-pass peak on a flat response: no low-pass biquad fits it
    lassign [biquad_points 1.0 12e6 0.7] f r i
    set r2 {}
    set i2 {}
    foreach freq $f hr $r hi $i {
        set x [expr {$freq / 12e6 / 0.7}]
        lappend r2 [expr {1.0 - $x * $hi}]
        lappend i2 [expr {$x * $hr}]
    }
    fit::biquad $f $r2 $i2 30e6
} -returnCodes error -match glob -result {*not a*}

test biquad-5 {garbled, missing and unequal input fails} -body {
    lassign [biquad_points 1.0 12e6 0.7] f r i
    set outcomes {}
    lappend outcomes [catch {fit::biquad {} {} {} 30e6}]
    lappend outcomes [catch {fit::biquad $f [lreplace $r 5 5 nan] $i 30e6}]
    lappend outcomes [catch {fit::biquad $f [lreplace $r 5 5 abc] $i 30e6}]
    lappend outcomes [catch {fit::biquad $f [lrange $r 1 end] $i 30e6}]
    lappend outcomes [catch {fit::biquad [lreverse $f] $r $i 30e6}]
    lappend outcomes [catch {fit::biquad $f $r $i 1e5}]
    lappend outcomes [catch {fit::biquad $f $r [lreplace $i 0 0 0.5] 30e6}]
} -result {1 1 1 1 1 1 1}

test corner-1 {a Butterworth corner is its f0; Q 0.6 lies under it, Q 1 above} -body {
    list [format %.1f [fit::corner 12e6 [expr {sqrt(0.5)}]]] [format %.1f [fit::corner 12e6 0.6]] \
        [format %.1f [fit::corner 12e6 1.0]]
} -result {12000000.0 9925001.9 15264235.8}

test corner-2 {a garbled or negative Q fails} -body {
    list [catch {fit::corner 12e6 -0.7}] [catch {fit::corner 12e6 x}] [catch {fit::corner 0 0.7}]
} -result {1 1 1}

# Series fit

test series-1 {known complex coefficients come back from 11 levels} -body {
    lassign [series_points $levels $known] r i
    set fitted [fit::series $levels $r $i]
    set result {}
    foreach p {0 1 3 5} {
        lassign [dict get $known a$p] kr ki
        lassign [dict get $fitted a$p] fr fi
        lappend result [near $fr $kr 1e-9] [near $fi $ki 1e-9]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test series-2 {a compressive a3 stays negative and an expansive one positive} -body {
    set expansive [dict replace $known a3 {0.25 0.04}]
    lassign [series_points $levels $known] r i
    set first [lindex [dict get [fit::series $levels $r $i] a3] 0]
    lassign [series_points $levels $expansive] r i
    set second [lindex [dict get [fit::series $levels $r $i] a3] 0]
    list [expr {$first < 0}] [expr {$second > 0}] [near $first -0.25 1e-9] [near $second 0.25 1e-9]
} -result {1 1 1 1}

test series-3 {a 1e-4 error pattern moves a3 by under 5%} -body {
    lassign [series_points $levels $known] r i
    set k 0
    set r [lmap x $r {expr {$x * (1 + 1e-4 * ([incr k] % 3 - 1))}}]
    set fitted [fit::series $levels $r $i]
    expr {abs([lindex [dict get $fitted a3] 0] / -0.25 - 1) < 0.05}
} -result 1

test series-4 {short, repeated, one-sided and garbled sweeps fail} -body {
    lassign [series_points $levels $known] r i
    set outcomes {}
    lappend outcomes [catch {fit::series [lrange $levels 0 9] [lrange $r 0 9] [lrange $i 0 9]}]
    lappend outcomes [catch {fit::series [lreplace $levels 1 1 -0.45] $r $i}]
    set positive [lmap x $levels {expr {$x + 0.5}}]
    lappend outcomes [catch {fit::series $positive $r $i}]
    lappend outcomes [catch {fit::series $levels [lreplace $r 3 3 --] $i}]
    lappend outcomes [catch {fit::series $levels $r [lrange $i 1 end]}]
    lappend outcomes [catch {fit::series {} {} {}}]
} -result {1 1 1 1 1 1}

# Spectrum of the receiver output

test spectrum-1 {tone amplitudes at 2 and -15 MHz come back through the block response} -body {
    set block_s [expr {24 / 2.4e9}]
    lassign [receiver_points {{0.3 2e6 0.4} {0.02 -15e6 -1.0}} 200 $block_s $block_s 384] t i q
    set amplitudes [fit::spectrum $t $i $q {2e6 -15e6 15e6 -2e6} $block_s 384]
    list [near [lindex $amplitudes 0] 0.3 1e-6] [near [lindex $amplitudes 1] 0.02 1e-7] \
        [expr {[lindex $amplitudes 2] < 1e-9}] [expr {[lindex $amplitudes 3] < 1e-9}]
} -result {1 1 1 1}

test spectrum-2 {uneven, short and garbled receiver output fails} -body {
    set block_s [expr {24 / 2.4e9}]
    lassign [receiver_points {{0.3 2e6 0}} 100 $block_s $block_s 384] t i q
    set outcomes {}
    lappend outcomes [catch {fit::spectrum [lreplace $t 50 50 [expr {[lindex $t 50] + 1e-10}]] $i $q {2e6} $block_s 384}]
    lappend outcomes [catch {fit::spectrum [lrange $t 0 9] [lrange $i 0 9] [lrange $q 0 9] {2e6} $block_s 384}]
    lappend outcomes [catch {fit::spectrum $t [lreplace $i 3 3 x] $q {2e6} $block_s 384}]
    lappend outcomes [catch {fit::spectrum $t $i [lrange $q 1 end] {2e6} $block_s 384}]
} -result {1 1 1 1}

# IM3 and ACPR on the model's spectrum

test im3-1 {products 30 dB under their tones give -30 dBc} -body {
    set amplitudes [dict create -8 0.003 -6 0.1 -4 0.1 -2 0.003 2 0.003 4 0.1 6 0.1 8 0.003]
    format %.6f [fit::im3_dbc $amplitudes]
} -result -30.457575

test im3-2 {the worse side is taken, whichever side it is} -body {
    set upper [dict create -8 0.001 -6 0.1 -4 0.1 -2 0.001 2 0.01 4 0.1 6 0.1 8 0.001]
    set lower [dict create -8 0.001 -6 0.1 -4 0.1 -2 0.01 2 0.001 4 0.1 6 0.1 8 0.001]
    list [format %.3f [fit::im3_dbc $upper]] [format %.3f [fit::im3_dbc $lower]]
} -result {-20.000 -20.000}

test im3-3 {a missing, zero or garbled amplitude fails} -body {
    set outcomes {}
    lappend outcomes [catch {fit::im3_dbc [dict create -8 0.001 -6 0.1 -4 0.1 -2 0.001 2 0.01 4 0.1 6 0.1]}]
    lappend outcomes [catch {fit::im3_dbc [dict create -8 0.001 -6 0.1 -4 0.1 -2 0.001 2 0 4 0.1 6 0.1 8 0.001]}]
    lappend outcomes [catch {fit::im3_dbc [dict create -8 0.001 -6 0.1 -4 nan -2 0.001 2 0.01 4 0.1 6 0.1 8 0.001]}]
} -result {1 1 1}

proc acpr_bins {channel upper lower} {
    set freqs {}
    set amplitudes {}
    for {set k -192} {$k <= 192} {incr k} {
        set f [expr {$k * 78125.0}]
        lappend freqs $f
        if {$k == 0} {
            lappend amplitudes 5.0
        } elseif {abs($f) <= 5e6} {
            lappend amplitudes $channel
        } elseif {$f > 0} {
            lappend amplitudes $upper
        } else {
            lappend amplitudes $lower
        }
    }
    return [list $freqs $amplitudes]
}

test acpr-1 {an adjacent side 40 dB under the channel, the carrier bin left out} -body {
    # 128 channel bins of 1, 128 upper bins of 0.01: -40 dB
    lassign [acpr_bins 1.0 0.01 0.001] f a
    format %.4f [fit::acpr_dbc $f $a 5e6 15e6]
} -result -40.0000

test acpr-2 {the worse adjacent side is taken, whichever side it is} -body {
    lassign [acpr_bins 1.0 0.001 0.01] f a
    set lower [fit::acpr_dbc $f $a 5e6 15e6]
    lassign [acpr_bins 1.0 0.01 0.001] f a
    set upper [fit::acpr_dbc $f $a 5e6 15e6]
    list [format %.4f $lower] [format %.4f $upper]
} -result {-40.0000 -40.0000}

test acpr-3 {a short, empty, negative or garbled spectrum fails} -body {
    lassign [acpr_bins 1.0 0.01 0.001] f a
    set outcomes {}
    lappend outcomes [catch {fit::acpr_dbc [lrange $f 100 280] [lrange $a 100 280] 5e6 15e6}]
    lappend outcomes [catch {fit::acpr_dbc {} {} 5e6 15e6}]
    lappend outcomes [catch {fit::acpr_dbc $f [lreplace $a 10 10 -0.1] 5e6 15e6}]
    lappend outcomes [catch {fit::acpr_dbc $f [lreplace $a 10 10 x] 5e6 15e6}]
    lappend outcomes [catch {fit::acpr_dbc $f [lmap x $a {expr {0.0}}] 5e6 15e6}]
} -result {1 1 1 1 1}

test multisine-1 {the seeded multisine has 32 real tones over 5 MHz and the asked peak} -body {
    set tones [fit::multisine 1 0.283]
    set largest 0.0
    for {set n 0} {$n < 8192} {incr n} {
        set t [expr {$n * 12.8e-6 / 8192}]
        set x 0.0
        foreach tone $tones {
            lassign $tone f a p
            set x [expr {$x + $a * cos(2 * $::pi * $f * $t + $p)}]
        }
        set largest [expr {max($largest, abs($x))}]
    }
    set top [tcl::mathfunc::max {*}[lmap tone $tones {lindex $tone 0}]]
    list [llength $tones] [near $largest 0.283 0.006] [near $top 4.921875e6 1]
} -result {32 1 1}

test multisine-2 {one seed gives one signal, another seed another} -body {
    list [expr {[fit::multisine 1 0.283] eq [fit::multisine 1 0.283]}] \
        [expr {[fit::multisine 1 0.283] eq [fit::multisine 2 0.283]}]
} -result {1 0}

test multisine-3 {a garbled or negative peak fails} -body {
    list [catch {fit::multisine 1 -0.2}] [catch {fit::multisine 1 abc}]
} -result {1 1}

# The model through its receiver

proc run_model {arguments tones settle window} {
    set folder [makeDirectory model_run]
    set tone_file [file join $folder tones.txt]
    fit::write_tones $tone_file $tones
    set out [file join $folder out.txt]
    exec $::binary {*}$arguments +tones=$tone_file +settle=$settle +window=$window +block=24 +out=$out
    set times {}
    set i_values {}
    set q_values {}
    set channel [open $out]
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line t i q
        lappend times $t
        lappend i_values $i
        lappend q_values $q
    }
    close $channel
    return [list $times $i_values $q_values]
}

proc model_args {f0 q a1 a3 a5} {
    list +f0=$f0 +q=$q +a0_re=0 +a0_im=0 +a1_re=$a1 +a1_im=0 +a3_re=$a3 +a3_im=0 +a5_re=$a5 +a5_im=0
}

test model-1 {a cubic core gives the two-tone IM3 of its coefficients} -constraints {} -body {
    # tones A = 0.2: product 3/4 a3 A^3, tone a1 A + 9/4 a3 A^3: -36.08 dBc for a3 = -0.5
    set block_s [expr {24 / 2.4e9}]
    lassign [run_model [model_args 1e10 0.7071 1.0 -0.5 0] {{4e6 0.2 0} {6e6 0.2 0}} 5e-7 1e-6] t i q
    set amplitudes [fit::spectrum $t $i $q {-8e6 -6e6 -4e6 -2e6 2e6 4e6 6e6 8e6} $block_s 384]
    set products [dict create]
    foreach m {-8 -6 -4 -2 2 4 6 8} a $amplitudes {
        dict set products $m $a
    }
    set expected [expr {20 * log10(0.75 * 0.5 * 0.008 / (0.2 - 2.25 * 0.5 * 0.008))}]
    list [near [fit::im3_dbc $products] $expected 0.05] [near [lindex $amplitudes 5] [expr {(0.2 - 0.009) / 2}] 2e-4]
} -result {1 1}

test model-2 {the filter passes its corner frequency with a gain of Q} -body {
    set block_s [expr {24 / 2.4e9}]
    lassign [run_model [model_args 12e6 0.75 1.0 0 0] {{12e6 0.1 0}} 1e-6 2e-6] t i q
    set amplitudes [fit::spectrum $t $i $q {12e6 -12e6} $block_s 384]
    list [near [lindex $amplitudes 0] [expr {0.75 * 0.05}] 1e-4] [near [lindex $amplitudes 1] [expr {0.75 * 0.05}] 1e-4]
} -result {1 1}

test model-3 {the model bench refuses a missing coefficient and an empty tone file} -body {
    set folder [makeDirectory model_bad]
    set tone_file [file join $folder tones.txt]
    fit::write_tones $tone_file {{4e6 0.2 0}}
    set empty [file join $folder empty.txt]
    close [open $empty w]
    set out [file join $folder out.txt]
    list [catch {exec $::binary {*}[lrange [model_args 12e6 0.7 1 0 0] 1 end] +tones=$tone_file +settle=0 +window=1e-7 +block=24 +out=$out}] \
        [catch {exec $::binary {*}[model_args 12e6 0.7 1 0 0] +tones=$empty +settle=0 +window=1e-7 +block=24 +out=$out}]
} -result {1 1}

cleanupTests
