# Waveform measurements for the bench post scripts

namespace eval measure {
    variable pi [expr {acos(-1.0)}]
}

# Input checks

proc measure::fail {message} {
    return -code error -level 2 -errorcode [list MEASURE $message] $message
}

proc measure::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # NaN passes [string is double] but makes expr raise
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc measure::number {value what} {
    if {![is_finite $value]} {
        fail "$what is not a finite number: \"$value\""
    }
    return [expr {double($value)}]
}

proc measure::numbers {values what} {
    if {[catch {llength $values} count]} {
        fail "$what is not a list"
    }
    if {$count == 0} {
        fail "$what is empty"
    }
    set result {}
    foreach value $values {
        lappend result [number $value "a value of $what"]
    }
    return $result
}

proc measure::same_length {first second what} {
    if {[llength $first] != [llength $second]} {
        fail "$what have unequal lengths ([llength $first] and [llength $second])"
    }
}

proc measure::increasing {times what} {
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            fail "$what not strictly increasing at $time"
        }
        set previous $time
    }
}

# ngspice wrdata files

proc measure::read_columns {path ncols} {
    if {![string is integer -strict $ncols] || $ncols < 1} {
        fail "column count must be a positive integer: \"$ncols\""
    }
    if {![file isfile $path]} {
        fail "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set columns [lrepeat $ncols {}]
    set rows 0
    set number 0
    set first 1
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            fail "$path line $number: [llength $fields] fields, expected $ncols"
        }

        # A vector-name header may stand on the first line
        if {$first} {
            set first 0
            set named 1
            foreach field $fields {
                if {[string is double -strict $field]} {
                    set named 0
                }
            }
            if {$named} {
                continue
            }
        }

        set index 0
        foreach field $fields {
            if {![is_finite $field]} {
                fail "$path line $number: not a finite number: \"$field\""
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
        incr rows
    }
    if {$rows == 0} {
        fail "$path holds no data"
    }
    return $columns
}

# Uniform resampling

# A time grid of at least two increasing samples and a window [t0, t1] inside it; returns the window as numbers
proc measure::window {times t0 t1} {
    if {[llength $times] < 2} {
        fail "need at least two samples"
    }
    increasing $times "times are"
    set t0 [number $t0 "window start"]
    set t1 [number $t1 "window end"]
    if {$t1 <= $t0} {
        fail "window end $t1 is not after its start $t0"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        fail "window $t0 .. $t1 lies outside the data [lindex $times 0] .. [lindex $times end]"
    }
    return [list $t0 $t1]
}

proc measure::resample {times values t0 t1 n} {
    set times [numbers $times times]
    set values [numbers $values values]
    same_length $times $values "times and values"
    lassign [window $times $t0 $t1] t0 t1
    if {![string is integer -strict $n] || $n < 2} {
        fail "point count must be an integer of at least 2: \"$n\""
    }

    set step [expr {($t1 - $t0) / $n}]
    set result {}
    set index 0
    set last [expr {[llength $times] - 2}]
    for {set k 0} {$k < $n} {incr k} {
        set time [expr {$t0 + $k * $step}]
        while {$index < $last && [lindex $times $index+1] <= $time} {
            incr index
        }
        set start_time [lindex $times $index]
        set end_time [lindex $times $index+1]
        set start_value [lindex $values $index]
        set end_value [lindex $values $index+1]
        set fraction [expr {($time - $start_time) / ($end_time - $start_time)}]
        lappend result [expr {$start_value + ($end_value - $start_value) * $fraction}]
    }
    return $result
}

# Time average

proc measure::mean {times values t0 t1} {
    set times [numbers $times times]
    set values [numbers $values values]
    same_length $times $values "times and values"
    lassign [window $times $t0 $t1] t0 t1

    # Trapezoids, the edge segments cut at the window
    set area 0.0
    for {set k 0} {$k < [llength $times] - 1} {incr k} {
        set start_time [lindex $times $k]
        set end_time [lindex $times $k+1]
        if {$end_time <= $t0 || $start_time >= $t1} {
            continue
        }
        set start_value [lindex $values $k]
        set slope [expr {([lindex $values $k+1] - $start_value) / ($end_time - $start_time)}]
        set left [expr {max($start_time, $t0)}]
        set right [expr {min($end_time, $t1)}]
        set left_value [expr {$start_value + $slope * ($left - $start_time)}]
        set right_value [expr {$start_value + $slope * ($right - $start_time)}]
        set area [expr {$area + 0.5 * ($left_value + $right_value) * ($right - $left)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Time both signals spend below a threshold

proc measure::both_below {times a b threshold t0 t1} {
    set times [numbers $times times]
    set a [numbers $a "first signal"]
    set b [numbers $b "second signal"]
    same_length $times $a "times and first signal"
    same_length $times $b "times and second signal"
    set threshold [number $threshold threshold]
    lassign [window $times $t0 $t1] t0 t1

    # Each signal is linear over a step, so each is below the threshold on one interval of it
    set total 0.0
    for {set k 0} {$k < [llength $times] - 1} {incr k} {
        set start_time [lindex $times $k]
        set end_time [lindex $times $k+1]
        if {$end_time <= $t0 || $start_time >= $t1} {
            continue
        }
        set low [expr {max($start_time, $t0)}]
        set high [expr {min($end_time, $t1)}]
        foreach signal [list $a $b] {
            set start_value [lindex $signal $k]
            set slope [expr {([lindex $signal $k+1] - $start_value) / ($end_time - $start_time)}]
            if {$slope == 0} {
                if {$start_value >= $threshold} {
                    set high $low
                }
                continue
            }
            set crossing [expr {$start_time + ($threshold - $start_value) / $slope}]
            if {$slope > 0} {
                set high [expr {min($high, $crossing)}]
            } else {
                set low [expr {max($low, $crossing)}]
            }
        }
        if {$high > $low} {
            set total [expr {$total + $high - $low}]
        }
    }
    return $total
}

# Single-bin DFT

proc measure::dft_bin {times values freq t0 t1 {n ""}} {
    variable pi
    set freq [number $freq frequency]
    set t0 [number $t0 "window start"]
    set t1 [number $t1 "window end"]
    if {$freq <= 0} {
        fail "frequency must be positive: $freq"
    }
    set cycles [expr {($t1 - $t0) * $freq}]
    if {$cycles < 1.0 - 1e-9} {
        fail "window $t0 .. $t1 holds [format %.3g $cycles] cycles of $freq Hz, fewer than one"
    }
    if {$n eq ""} {
        set n [expr {max(1024, int(ceil(64 * $cycles - 1e-9)))}]
    }
    set samples [resample $times $values $t0 $t1 $n]

    set step [expr {($t1 - $t0) / $n}]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach value $samples {
        set angle [expr {2 * $pi * $freq * ($t0 + $k * $step)}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr k
    }
    set real [expr {2 * $real / $n}]
    set imaginary [expr {2 * $imaginary / $n}]
    set amplitude [expr {hypot($real, $imaginary)}]
    set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
    return [list $amplitude $phase]
}

proc measure::tone_amplitudes {times values freqs t0 t1} {
    set freqs [numbers $freqs frequencies]
    set result {}
    foreach freq $freqs {
        lappend result [lindex [dft_bin $times $values $freq $t0 $t1] 0]
    }
    return $result
}

# IM3 of an upconverted two-tone on the RF output: the products at f_LO -+ (2 f1 - f2) and
# -+ (2 f2 - f1) against the tones at f_LO -+ f1 and -+ f2, each sideband as im3_dbc does.
# Returns {lower upper worst} in dBc.
proc measure::rf_im3_dbc {times values flo f1 f2 t0 t1} {
    set flo [number $flo "LO frequency"]
    set f1 [number $f1 "first tone"]
    set f2 [number $f2 "second tone"]
    if {$f1 <= 0 || $f2 <= $f1 || 2 * $f2 - $f1 >= $flo} {
        fail "tones $f1 and $f2 Hz must be 0 < f1 < f2 and their products under the LO at $flo Hz"
    }
    set sides {}
    foreach side {-1 1} {
        set freqs {}
        foreach offset [list $f1 $f2 [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]] {
            lappend freqs [expr {$flo + $side * $offset}]
        }
        lappend sides [im3_dbc {*}[tone_amplitudes $times $values $freqs $t0 $t1]]
    }
    return [list {*}$sides [tcl::mathfunc::max {*}$sides]]
}

# Power and ratios

proc measure::carrier_power {amplitude {rload 100}} {
    set amplitude [number $amplitude amplitude]
    set rload [number $rload "load resistance"]
    if {$amplitude < 0} {
        fail "amplitude is negative: $amplitude"
    }
    if {$rload <= 0} {
        fail "load resistance must be positive: $rload"
    }
    return [expr {$amplitude * $amplitude / (2 * $rload)}]
}

proc measure::db_below {reference power} {
    set reference [number $reference "reference power"]
    set power [number $power power]
    if {$reference <= 0 || $power <= 0} {
        fail "powers must be positive: reference $reference, power $power"
    }
    return [expr {10 * log10($reference / $power)}]
}

proc measure::im3_dbc {f1_amp f2_amp low_amp high_amp} {
    set f1_amp [number $f1_amp "first tone amplitude"]
    set f2_amp [number $f2_amp "second tone amplitude"]
    set low_amp [number $low_amp "lower product amplitude"]
    set high_amp [number $high_amp "upper product amplitude"]
    foreach amplitude [list $f1_amp $f2_amp $low_amp $high_amp] {
        if {$amplitude <= 0} {
            fail "tone and product amplitudes must be positive: $f1_amp $f2_amp $low_amp $high_amp"
        }
    }

    # Each product against the tone beside it
    set low [expr {20 * log10($low_amp / $f1_amp)}]
    set high [expr {20 * log10($high_amp / $f2_amp)}]
    return [expr {max($low, $high)}]
}

# Loop gain phase margin

# Checked loop gain: log magnitudes and phases unwrapped from the lowest frequency
proc measure::loop_curve {freqs re im} {
    variable pi
    set freqs [numbers $freqs frequencies]
    set re [numbers $re "real parts"]
    set im [numbers $im "imaginary parts"]
    same_length $freqs $re "frequencies and real parts"
    same_length $freqs $im "frequencies and imaginary parts"
    if {[llength $freqs] < 2} {
        fail "need at least two frequencies"
    }
    if {[lindex $freqs 0] <= 0} {
        fail "frequencies must be positive"
    }
    increasing $freqs "frequencies are"

    set logs {}
    set phases {}
    set previous ""
    foreach x $re y $im {
        set magnitude [expr {hypot($x, $y)}]
        if {$magnitude == 0} {
            fail "loop gain is zero at a point"
        }
        lappend logs [expr {log($magnitude)}]
        set phase [expr {atan2($y, $x) * 180 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    return [list $freqs $logs $phases]
}

# Unity crossings, each as {frequency margin}, interpolated in log f
proc measure::unity_crossings {freqs logs phases} {
    set crossings {}
    for {set k 0} {$k < [llength $freqs] - 1} {incr k} {
        set start_log [lindex $logs $k]
        set end_log [lindex $logs $k+1]
        if {($start_log >= 0) == ($end_log >= 0)} {
            continue
        }
        set fraction [expr {$start_log / ($start_log - $end_log)}]
        set start_freq [lindex $freqs $k]
        set end_freq [lindex $freqs $k+1]
        set freq [expr {$start_freq * pow($end_freq / $start_freq, $fraction)}]
        set start_phase [lindex $phases $k]
        set end_phase [lindex $phases $k+1]
        set phase [expr {$start_phase + ($end_phase - $start_phase) * $fraction}]
        lappend crossings [list $freq [expr {180 + $phase}]]
    }
    if {[llength $crossings] == 0} {
        fail "loop gain magnitude never crosses 1"
    }
    return $crossings
}

proc measure::worst_margin {crossings} {
    set worst ""
    foreach crossing $crossings {
        set margin [lindex $crossing 1]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    return $worst
}

proc measure::loop_crossings {freqs re im} {
    lassign [loop_curve $freqs $re $im] freqs logs phases
    if {[lindex $logs 0] < 0} {
        fail "loop gain is below 1 at the lowest frequency"
    }
    # A negative real part at low frequency means the injection has the wrong sign
    if {[lindex $re 0] <= 0} {
        fail "loop gain is not positive at the lowest frequency (phase [format %.1f [lindex $phases 0]] deg)"
    }
    return [unity_crossings $freqs $logs $phases]
}

proc measure::phase_margin {freqs re im} {
    return [worst_margin [loop_crossings $freqs $re $im]]
}

# Return ratio of a network that is unstable when broken, one right-half-plane pole
proc measure::phase_margin_open_unstable {freqs re im} {
    lassign [loop_curve $freqs $re $im] freqs logs phases
    set start_re [lindex $re 0]
    set start_im [lindex $im 0]
    set start_phase [lindex $phases 0]
    set shown [format "%.4g%+.4gj, phase %.1f deg" $start_re $start_im $start_phase]
    if {$start_re >= -1} {
        fail "return ratio at the lowest frequency is not below -1 ($shown); use phase_margin"
    }
    if {abs($start_phase) < 170} {
        fail "return ratio at the lowest frequency is not near -180 deg ($shown); use phase_margin"
    }

    # Unwrapped from -180 deg, so a start just above the axis reads as -181 rather than +179
    if {$start_phase > 0} {
        set phases [lmap phase $phases {expr {$phase - 360}}]
    }
    return [worst_margin [unity_crossings $freqs $logs $phases]]
}

# Common-mode error

proc measure::cm_error_mv {values target} {
    set values [numbers $values "common-mode values"]
    set target [number $target "common-mode target"]
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value - $target))}]
    }
    return [expr {1000 * $worst}]
}

proc measure::cm_error_worst_mv {pairs} {
    if {[catch {llength $pairs} count] || $count == 0 || $count % 2} {
        fail "expected pairs of values and target"
    }
    set worst ""
    foreach {values target} $pairs {
        set error [cm_error_mv $values $target]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Settling time

proc measure::settle_time {times values final tolerance from} {
    set times [numbers $times times]
    set values [numbers $values values]
    same_length $times $values "times and values"
    increasing $times "times are"
    set final [number $final "final value"]
    set tolerance [number $tolerance tolerance]
    set from [number $from "start time"]
    if {$tolerance <= 0} {
        fail "tolerance must be positive: $tolerance"
    }
    if {$from < [lindex $times 0] || $from >= [lindex $times end]} {
        fail "start time $from lies outside the data [lindex $times 0] .. [lindex $times end]"
    }

    # Last sample outside the band
    set outside -1
    for {set k [expr {[llength $values] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $values $k] - $final) > $tolerance} {
            set outside $k
            break
        }
    }
    if {$outside < 0} {
        return 0.0
    }
    if {$outside == [llength $values] - 1} {
        fail "signal never settles within $tolerance of $final (last value [lindex $values end])"
    }

    # Entry into the band
    set start_time [lindex $times $outside]
    set end_time [lindex $times $outside+1]
    set start_value [lindex $values $outside]
    set end_value [lindex $values $outside+1]
    if {$start_value > $final} {
        set edge [expr {$final + $tolerance}]
    } else {
        set edge [expr {$final - $tolerance}]
    }
    set fraction [expr {($start_value - $edge) / ($start_value - $end_value)}]
    set settled [expr {$start_time + ($end_time - $start_time) * $fraction}]
    return [expr {max(0.0, $settled - $from)}]
}

# Input-referred DAC step

proc measure::dac_step {gain_points code_points} {
    if {[catch {llength $gain_points} count] || $count % 2} {
        fail "gain points must be pairs of input level and output"
    }
    if {[catch {llength $code_points} count] || $count % 2} {
        fail "code points must be pairs of code and output"
    }

    # DC gain, least-squares slope of output against input
    set levels {}
    set outputs {}
    foreach {level output} $gain_points {
        lappend levels [number $level "input level"]
        lappend outputs [number $output "output at input level $level"]
    }
    if {[llength [lsort -real -unique $levels]] < 2} {
        fail "need at least two distinct input levels, got [llength $levels] points"
    }
    set level_mean [expr {[tcl::mathop::+ {*}$levels] / [llength $levels]}]
    set output_mean [expr {[tcl::mathop::+ {*}$outputs] / [llength $outputs]}]
    set covariance 0.0
    set variance 0.0
    foreach level $levels output $outputs {
        set covariance [expr {$covariance + ($level - $level_mean) * ($output - $output_mean)}]
        set variance [expr {$variance + ($level - $level_mean) ** 2}]
    }
    set gain [expr {$covariance / $variance}]
    if {$gain == 0} {
        fail "the DC gain is zero"
    }

    # Outputs at the end and reset codes, keys compared as numbers
    set found [dict create]
    foreach {code output} $code_points {
        set code [number $code code]
        set output [number $output "output at code $code"]
        foreach wanted {0 32 63} {
            if {$code == $wanted} {
                if {[dict exists $found $wanted]} {
                    fail "code $wanted is given twice"
                }
                dict set found $wanted $output
            }
        }
    }
    foreach wanted {0 32 63} {
        if {![dict exists $found $wanted]} {
            fail "no output at code $wanted"
        }
    }

    # An inverting channel still has a positive range; the offset keeps the input's sign
    set range [expr {abs([dict get $found 63] - [dict get $found 0]) / abs($gain) * 1000}]
    set offset [expr {[dict get $found 32] / $gain * 1000}]
    return [list [expr {$range / 63}] $range $offset]
}

# ngspice's "print all" of a noise plot as a dict of name and density
proc measure::noise_listing {path} {
    if {![file readable $path]} {
        fail "no noise listing at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set listing [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            fail "unreadable noise line: \"$line\""
        }
        set value [number $value "noise of $name"]
        if {$value < 0} {
            fail "negative noise density for $name: $value"
        }
        dict set listing $name $value
    }
    return $listing
}

# Root-sum-square of the noise densities whose names match a glob, from ngspice's "print all" of a noise plot
proc measure::device_noise {path pattern} {
    set sum 0.0
    set found 0
    dict for {name value} [noise_listing $path] {
        if {[string match $pattern $name]} {
            set sum [expr {$sum + $value * $value}]
            incr found
        }
    }
    if {!$found} {
        fail "no noise source matches $pattern in $path"
    }
    return [expr {sqrt($sum)}]
}

# Root-sum-square of the white part of the sources that match any of the globs: each source's density
# without its flicker part. A source's parts are listed under its name and a dot or underscore
# (.id, .1overf, _thermal, _1overf); parts are not sources of their own.
proc measure::white_noise {path patterns} {
    set listing [noise_listing $path]
    set sum 0.0
    set found 0
    dict for {name value} $listing {
        set matched 0
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                set matched 1
            }
        }
        if {!$matched} {
            continue
        }
        set part 0
        foreach index [regexp -all -indices -inline {[._]} $name] {
            if {[dict exists $listing [string range $name 0 [lindex $index 0]-1]]} {
                set part 1
            }
        }
        if {$part} {
            continue
        }
        set flicker 0.0
        foreach suffix {.1overf _1overf} {
            if {[dict exists $listing $name$suffix]} {
                set flicker [dict get $listing $name$suffix]
            }
        }
        if {$flicker > $value} {
            fail "flicker part $flicker of $name exceeds its density $value"
        }
        set sum [expr {$sum + $value * $value - $flicker * $flicker}]
        incr found
    }
    if {!$found} {
        fail "no noise source matches $patterns in $path"
    }
    return [expr {sqrt($sum)}]
}

# White noise commutated by an ideal square wave of +-1 at f_LO, against the baseband path that a static
# quad passes at unity. The output at f_LO + f takes the noise at f through the fundamental (the
# baseband path), at 2n f_LO + f through harmonic 2n - 1 and at 2n f_LO - f through harmonic 2n + 1, each
# at (2 / (pi k))^2, against the signal's (2 / pi)^2. transfers are the noise's gain at 2 f_LO, 4 f_LO ...
# against baseband; the last holds for every higher one. Returns the power shares {image harmonics}:
# the fundamental's image at 2 f_LO and harmonics 3, 5, 7 ...; white noise ({1}) gives {1, pi^2/4 - 2}.
proc measure::square_fold {transfers} {
    variable pi
    set transfers [numbers $transfers transfers]
    foreach transfer $transfers {
        if {$transfer < 0} {
            fail "transfers must not be negative: $transfers"
        }
    }
    set image [expr {[lindex $transfers 0] ** 2}]
    # sum over n >= 1 of 1 / (2n - 1)^2 + 1 / (2n + 1)^2 is pi^2/4 - 1; the terms up to the last transfer
    # are taken one by one, the rest at the last transfer
    set harmonics [expr {-$image}]
    set rest [expr {$pi * $pi / 4 - 1}]
    set n 0
    foreach transfer $transfers {
        incr n
        set weight [expr {1.0 / (2 * $n - 1) ** 2 + 1.0 / (2 * $n + 1) ** 2}]
        set harmonics [expr {$harmonics + $transfer ** 2 * $weight}]
        set rest [expr {$rest - $weight}]
    }
    set harmonics [expr {$harmonics + [lindex $transfers end] ** 2 * $rest}]
    return [list $image $harmonics]
}

# Transfers read at 2 f_LO, 4 f_LO ... in that order, checked against their frequencies, for square_fold
proc measure::harmonic_transfers {freqs transfers flo} {
    set freqs [numbers $freqs frequencies]
    set transfers [numbers $transfers transfers]
    set flo [number $flo "LO frequency"]
    same_length $freqs $transfers "frequencies and transfers"
    if {$flo <= 0} {
        fail "LO frequency must be positive: $flo"
    }
    set n 0
    foreach freq $freqs transfer $transfers {
        incr n
        set wanted [expr {2 * $n * $flo}]
        if {abs($freq - $wanted) > 1e-6 * $wanted} {
            fail "transfer $n is at $freq Hz, not at $wanted Hz"
        }
        if {$transfer < 0} {
            fail "transfer at $freq Hz is negative: $transfer"
        }
    }
    return $transfers
}

# Share of a window, in percent, during which both signals are below a threshold
proc measure::both_below_pct {times a b threshold t0 t1} {
    set below [both_below $times $a $b $threshold $t0 $t1]
    return [expr {100 * $below / ($t1 - $t0)}]
}

# Share of a window, in percent, during which both signals are above a threshold
proc measure::both_above_pct {times a b threshold t0 t1} {
    set a [lmap value [numbers $a "first signal"] {expr {-$value}}]
    set b [lmap value [numbers $b "second signal"] {expr {-$value}}]
    return [both_below_pct $times $a $b [expr {-[number $threshold threshold]}] $t0 $t1]
}

# Gate level at which a switch starts to conduct: its channel's level plus its threshold voltage
proc measure::switch_threshold {channel vth vdd} {
    set channel [number $channel "channel level"]
    set vth [number $vth "threshold voltage"]
    set vdd [number $vdd supply]
    if {$vth <= 0 || $channel < 0 || $channel + $vth >= $vdd} {
        fail "switch threshold $channel + $vth V is not between 0 and the supply $vdd V"
    }
    return [expr {$channel + $vth}]
}

# ngspice logs

# Transient time points of an ngspice log: the rows of its transient analyses, and how many there are.
# Every analysis ends with its row count; a transient one starts with its initial solution or the uic notice.
proc measure::transient_points {text} {
    set points 0
    set analyses 0
    set transient 0
    foreach line [split $text \n] {
        if {[regexp {^\s*Initial Transient Solution} $line] || [regexp {Operating point simulation skipped by 'uic'} $line]} {
            set transient 1
            continue
        }
        if {![regexp {^\s*No\. of Data Rows\s*:(.*)$} $line -> rows]} {
            continue
        }
        set rows [string trim $rows]
        if {![string is integer -strict $rows] || $rows < 0} {
            fail "unreadable row count \"$rows\""
        }
        if {$transient} {
            incr points $rows
            incr analyses
            set transient 0
        }
    }
    if {$transient} {
        fail "a transient analysis without its row count"
    }
    return [list $points $analyses]
}
