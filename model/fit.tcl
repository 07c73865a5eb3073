# Model fitting: biquad from the filter's .ac, complex odd-order series from the DC sweep,
# and the figures taken on the model's spectrum (IM3, ACPR)

source [file join [file dirname [info script]] .. bench lib measure.tcl]

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

proc fit::fail {message} {
    return -code error -level 2 -errorcode [list FIT $message] $message
}

proc fit::same_lengths {what args} {
    set count [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $count} {
            fail "$what have unequal lengths"
        }
    }
    return $count
}

# Biquad H(s) = K / (1 + s/(Q w0) + s^2/w0^2) fitted to the magnitude of a measured
# response, so that an excess delay (the OTAs' own poles) does not bend Q.
# K is the response at the lowest frequency. With A = 1/w0^2 and B = 1/(Q w0),
# K^2/|H|^2 - 1 = (B^2 - 2A) w^2 + A^2 w^4, least squares in c1 = B^2 - 2A and c2 = A^2
# over the points up to fmax. The phase left over is reported as a delay.
proc fit::biquad {freqs re im fmax} {
    variable pi
    set freqs [measure::numbers $freqs "frequencies"]
    set re [measure::numbers $re "real parts"]
    set im [measure::numbers $im "imaginary parts"]
    set fmax [measure::number $fmax "fit limit"]
    same_lengths "frequencies and response" $freqs $re $im
    set previous -1
    foreach f $freqs {
        if {$f <= $previous || $f <= 0} {
            fail "frequencies must be positive and increasing at $f"
        }
        set previous $f
    }
    set f_low [lindex $freqs 0]
    if {$fmax < 20 * $f_low} {
        fail "fit band $f_low to $fmax Hz is too narrow"
    }
    set k [lindex $re 0]
    if {abs([lindex $im 0]) > 0.01 * abs($k) || $k == 0} {
        fail "response at the lowest frequency is not real: [lindex $re 0] [lindex $im 0]"
    }

    # normal equations of y = c1 u + c2 u^2, u = w^2
    set s11 0.0; set s12 0.0; set s22 0.0; set s1y 0.0; set s2y 0.0; set used 0
    foreach f $freqs hr $re hi $im {
        if {$f > $fmax} break
        set magnitude [expr {$hr * $hr + $hi * $hi}]
        if {$magnitude == 0} {
            fail "zero response at $f Hz"
        }
        set y [expr {$k * $k / $magnitude - 1}]
        set u [expr {(2 * $pi * $f) ** 2}]
        set s11 [expr {$s11 + $u * $u}]
        set s12 [expr {$s12 + $u ** 3}]
        set s22 [expr {$s22 + $u ** 4}]
        set s1y [expr {$s1y + $u * $y}]
        set s2y [expr {$s2y + $u * $u * $y}]
        incr used
    }
    if {$used < 10} {
        fail "only $used points under the fit limit"
    }
    set det [expr {$s11 * $s22 - $s12 * $s12}]
    if {$det <= 0} {
        fail "fit band holds no independent points"
    }
    set c1 [expr {($s1y * $s22 - $s2y * $s12) / $det}]
    set c2 [expr {($s11 * $s2y - $s12 * $s1y) / $det}]
    if {$c2 <= 0} {
        fail "fit is not a low-pass biquad: c2 = $c2"
    }
    set a [expr {sqrt($c2)}]
    set b2 [expr {$c1 + 2 * $a}]
    if {$b2 <= 0} {
        fail "fit is not a damped low-pass biquad: B^2 = $b2"
    }
    set w0 [expr {1 / sqrt($a)}]
    set q [expr {1 / (sqrt($b2) * $w0)}]

    # largest magnitude error over the band, and the phase beyond the biquad's as a delay
    set worst 0.0
    set delays {}
    foreach f $freqs hr $re hi $im {
        if {$f > $fmax} break
        set w [expr {2 * $pi * $f}]
        lassign [biquad_response $k $w0 $q $w] fr fi
        set error [expr {abs(hypot($fr, $fi) / hypot($hr, $hi) - 1)}]
        set worst [expr {max($worst, $error)}]
        # phase of H / H_fit, wrapped
        set excess [expr {atan2($hi * $fr - $hr * $fi, $hr * $fr + $hi * $fi)}]
        lappend delays [expr {-$excess / $w}]
    }
    if {$worst > 0.1} {
        fail "the response is not a low-pass biquad: its magnitude is [format %.1f [expr {100 * $worst}]]% off the fit"
    }
    set delay [lindex $delays end]
    return [dict create f0 [expr {$w0 / (2 * $pi)}] q $q gain $k error $worst delay $delay]
}

# -3 dB frequency of the biquad with natural frequency f0 and quality factor q
proc fit::corner {f0 q} {
    set f0 [measure::number $f0 "natural frequency"]
    set q [measure::number $q "quality factor"]
    if {$f0 <= 0 || $q <= 0} {
        fail "natural frequency and Q must be positive: $f0 $q"
    }
    set u [expr {1 - 1 / (2 * $q * $q)}]
    return [expr {$f0 * sqrt($u + sqrt($u * $u + 1))}]
}

proc fit::biquad_response {k w0 q w} {
    set dr [expr {1 - ($w / $w0) ** 2}]
    set di [expr {$w / ($q * $w0)}]
    set d2 [expr {$dr * $dr + $di * $di}]
    return [list [expr {$k * $dr / $d2}] [expr {-$k * $di / $d2}]]
}

# Solve the square system M x = v by Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set n [llength $vector]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            fail "singular system"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $col]
            lset vector $col [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set j $col} {$j < $n} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $col $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $col]}]
        }
    }
    set result [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $result $j]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# z = a0 + a1 x + a3 x^3 + a5 x^5 with complex coefficients, least squares over the
# sweep's carrier phasors (real and imaginary parts share the design matrix).
# Needs at least 11 distinct levels that reach both signs. Returns a dict of
# a0 a1 a3 a5, each {re im}, and the rms residual.
proc fit::series {levels re im} {
    set levels [measure::numbers $levels "sweep levels"]
    set re [measure::numbers $re "carrier real parts"]
    set im [measure::numbers $im "carrier imaginary parts"]
    set count [same_lengths "sweep levels and carriers" $levels $re $im]
    if {$count < 11} {
        fail "a sweep of $count levels, fewer than 11"
    }
    if {[llength [lsort -unique -real $levels]] != $count} {
        fail "sweep levels repeat"
    }
    set span [tcl::mathfunc::max {*}[lmap x $levels {expr {abs($x)}}]]
    if {[tcl::mathfunc::min {*}$levels] >= 0 || [tcl::mathfunc::max {*}$levels] <= 0} {
        fail "sweep does not reach both signs"
    }
    # powers of x/span keep the normal equations well conditioned
    set powers {0 1 3 5}
    set matrix {}
    set vr {}
    set vi {}
    foreach p $powers {
        set row {}
        foreach q $powers {
            set sum 0.0
            foreach x $levels {
                set u [expr {$x / $span}]
                set sum [expr {$sum + $u ** ($p + $q)}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sr 0.0
        set si 0.0
        foreach x $levels zr $re zi $im {
            set u [expr {$x / $span}]
            set sr [expr {$sr + $zr * $u ** $p}]
            set si [expr {$si + $zi * $u ** $p}]
        }
        lappend vr $sr
        lappend vi $si
    }
    set cr [solve $matrix $vr]
    set ci [solve $matrix $vi]
    set result [dict create]
    foreach p $powers r $cr i $ci {
        set scale [expr {$span ** $p}]
        dict set result a$p [list [expr {$r / $scale}] [expr {$i / $scale}]]
    }
    set squares 0.0
    foreach x $levels zr $re zi $im {
        lassign [series_value $result $x] fr fi
        set squares [expr {$squares + ($fr - $zr) ** 2 + ($fi - $zi) ** 2}]
    }
    dict set result rms [expr {sqrt($squares / $count)}]
    return $result
}

proc fit::series_value {coefficients x} {
    set zr 0.0
    set zi 0.0
    foreach p {0 1 3 5} {
        lassign [dict get $coefficients a$p] r i
        set zr [expr {$zr + $r * $x ** $p}]
        set zi [expr {$zi + $i * $x ** $p}]
    }
    return [list $zr $zi]
}

# Model parameter file, one "name value" a line, read by the SystemVerilog bench
proc fit::write_parameters {path biquad coefficients} {
    set channel [open $path w]
    puts $channel [format "f0 %.12e" [dict get $biquad f0]]
    puts $channel [format "q %.12e" [dict get $biquad q]]
    foreach p {0 1 3 5} {
        lassign [dict get $coefficients a$p] r i
        puts $channel [format "a%d %.12e %.12e" $p $r $i]
    }
    close $channel
}

# Tone file: "frequency amplitude phase_rad" a line
proc fit::write_tones {path tones} {
    set channel [open $path w]
    foreach tone $tones {
        lassign $tone f a p
        puts $channel [format "%.12e %.12e %.12e" $f $a $p]
    }
    close $channel
}

# Complex baseband spectrum of the model's receiver output: for each frequency
# (negative below the carrier), the amplitude of the RF component at f_LO + f.
# Each receiver sample is the mean over one block of n_block RF samples, whose
# Dirichlet response is divided out.
proc fit::spectrum {times i_values q_values freqs block_s n_block} {
    variable pi
    set times [measure::numbers $times "receiver times"]
    set i_values [measure::numbers $i_values "receiver I"]
    set q_values [measure::numbers $q_values "receiver Q"]
    set freqs [measure::numbers $freqs "spectrum frequencies"]
    set count [same_lengths "receiver columns" $times $i_values $q_values]
    if {$count < 16} {
        fail "only $count receiver samples"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        fail "receiver times do not increase"
    }
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        if {abs($t1 - $t0 - $step) > 1e-6 * $step} {
            fail "receiver samples are not evenly spaced at $t1"
        }
    }
    set result {}
    foreach f $freqs {
        set sr 0.0
        set si 0.0
        foreach t $times vi $i_values vq $q_values {
            set angle [expr {-2 * $pi * $f * $t}]
            set c [expr {cos($angle)}]
            set s [expr {sin($angle)}]
            set sr [expr {$sr + $vi * $c - $vq * $s}]
            set si [expr {$si + $vi * $s + $vq * $c}]
        }
        set amplitude [expr {hypot($sr, $si) / $count}]
        # block mean of n RF samples over block_s seconds
        set x [expr {$pi * $f * $block_s / $n_block}]
        if {abs($x) > 1e-12} {
            set droop [expr {abs(sin($n_block * $x) / ($n_block * sin($x)))}]
            set amplitude [expr {$amplitude / $droop}]
        }
        lappend result $amplitude
    }
    return $result
}

# IM3 on the model's RF output: products at f_LO -+ 2 and -+ 8 MHz against the tones at
# f_LO -+ 4 and -+ 6 MHz, each product against the tone beside it, worst of both sides.
# amplitudes: dict of baseband offset in MHz (-8 -6 -4 -2 2 4 6 8) to amplitude
proc fit::im3_dbc {amplitudes} {
    set sides {}
    foreach side {1 -1} {
        set values {}
        foreach offset {4 6 2 8} {
            set key [expr {$side * $offset}]
            if {![dict exists $amplitudes $key]} {
                fail "no amplitude at $key MHz"
            }
            lappend values [dict get $amplitudes $key]
        }
        lappend sides [measure::im3_dbc {*}$values]
    }
    return [tcl::mathfunc::max {*}$sides]
}

# Seeded 16-QAM multisine on the I channel: x(t) = Re{sum c_k exp(j 2 pi f_k t)} with
# 64 tones f_k = (k - 31.5) * bandwidth / 64 over +-bandwidth/2, c_k from {-3 -1 1 3}^2.
# Tones at -f and +f fold onto one real cosine. Scaled so that max |x| = peak.
proc fit::multisine {seed peak {bandwidth 10e6} {count 64}} {
    variable pi
    set seed [measure::number $seed "seed"]
    set peak [measure::number $peak "peak"]
    if {$peak <= 0} {
        fail "peak must be positive: $peak"
    }
    expr {srand(int($seed))}
    set levels {-3 -1 1 3}
    set spacing [expr {double($bandwidth) / $count}]
    set phasors [dict create]
    for {set k 0} {$k < $count} {incr k} {
        set f [expr {($k - ($count - 1) / 2.0) * $spacing}]
        set cr [lindex $levels [expr {int(4 * rand())}]]
        set ci [lindex $levels [expr {int(4 * rand())}]]
        # Re{c e^{j w t}} for w < 0 equals Re{conj(c) e^{j |w| t}}
        if {$f < 0} {
            set ci [expr {-$ci}]
        }
        set key [format %.6f [expr {abs($f)}]]
        if {[dict exists $phasors $key]} {
            lassign [dict get $phasors $key] r i
            dict set phasors $key [list [expr {$r + $cr}] [expr {$i + $ci}]]
        } else {
            dict set phasors $key [list $cr $ci]
        }
    }
    set tones {}
    dict for {key phasor} $phasors {
        lassign $phasor r i
        lappend tones [list [expr {double($key)}] [expr {hypot($r, $i)}] [expr {atan2($i, $r)}]]
    }
    # peak over one period, on a grid of 64 points a cycle of the highest tone
    set period [expr {2 / $spacing}]
    set points [expr {int(64 * $bandwidth / 2 * $period)}]
    set largest 0.0
    for {set n 0} {$n < $points} {incr n} {
        set t [expr {$n * $period / $points}]
        set x 0.0
        foreach tone $tones {
            lassign $tone f a p
            set x [expr {$x + $a * cos(2 * $pi * $f * $t + $p)}]
        }
        set largest [expr {max($largest, abs($x))}]
    }
    return [lmap tone $tones {
        lassign $tone f a p
        list $f [expr {$a * $peak / $largest}] $p
    }]
}

# Adjacent channel power of the worst side, against the channel power: bins within
# +-edge (the carrier bin at 0 left out) against bins from edge to outer on one side
proc fit::acpr_dbc {freqs amplitudes edge outer} {
    set freqs [measure::numbers $freqs "spectrum frequencies"]
    set amplitudes [measure::numbers $amplitudes "spectrum amplitudes"]
    same_lengths "spectrum columns" $freqs $amplitudes
    if {[tcl::mathfunc::max {*}$freqs] < $outer * (1 - 1e-6) || [tcl::mathfunc::min {*}$freqs] > -$outer * (1 - 1e-6)} {
        fail "spectrum does not reach the adjacent channels' outer edges at -+$outer Hz"
    }
    set channel 0.0
    set upper 0.0
    set lower 0.0
    set n_upper 0
    set n_lower 0
    foreach f $freqs a $amplitudes {
        if {$a < 0} {
            fail "negative amplitude at $f Hz"
        }
        set power [expr {$a * $a}]
        if {abs($f) < 1e-3 * $edge} {
            continue
        } elseif {abs($f) <= $edge} {
            set channel [expr {$channel + $power}]
        } elseif {$f > $edge && $f <= $outer} {
            set upper [expr {$upper + $power}]
            incr n_upper
        } elseif {$f < -$edge && $f >= -$outer} {
            set lower [expr {$lower + $power}]
            incr n_lower
        }
    }
    if {$channel <= 0} {
        fail "no power in the channel"
    }
    if {$n_upper == 0 || $n_lower == 0} {
        fail "spectrum does not reach the adjacent channels"
    }
    set worst [expr {max($upper, $lower)}]
    if {$worst <= 0} {
        fail "no power in the adjacent channels: the spectrum is implausibly clean"
    }
    return [expr {10 * log10($worst / $channel)}]
}
