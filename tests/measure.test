package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib measure.tcl]
set pi [expr {acos(-1.0)}]

# Signal builders

# Strictly increasing but uneven steps, from 0.2 to 1.8 of the mean step
proc uneven_times {stop count} {
    set times {}
    for {set k 0} {$k <= $count} {incr k} {
        set position [expr {$k + 0.4 * sin(1.7 * $k)}]
        if {$k == 0} {
            set position 0.0
        } elseif {$k == $count} {
            set position $count
        }
        lappend times [expr {$stop * $position / $count}]
    }
    return $times
}

# Sum of cosines, each given as {amplitude frequency phase_deg}, plus an offset
proc cosines {times offset components} {
    set values {}
    foreach time $times {
        set value $offset
        foreach component $components {
            lassign $component amplitude freq phase
            set value [expr {$value + $amplitude * cos(2 * $::pi * $freq * $time + $phase * $::pi / 180)}]
        }
        lappend values $value
    }
    return $values
}

# Loop gain T0 / product(1 + j f / pole) as real and imaginary lists
proc pole_loop {dc poles freqs} {
    set re {}
    set im {}
    foreach freq $freqs {
        set x [expr {double($dc)}]
        set y 0.0
        foreach pole $poles {
            # Divide by (1 + j f / pole)
            set u [expr {$freq / double($pole)}]
            set scale [expr {1 + $u * $u}]
            lassign [list [expr {($x + $y * $u) / $scale}] [expr {($y - $x * $u) / $scale}]] x y
        }
        lappend re $x
        lappend im $y
    }
    list $re $im
}

# Return ratio -K / ((1 - j f / unstable) product(1 + j f / pole)), that is K / (s/p - 1) with its poles
proc unstable_loop {gain unstable poles freqs} {
    set re {}
    set im {}
    foreach freq $freqs {
        # Divide -K by (1 - j f / unstable)
        set u [expr {$freq / double($unstable)}]
        set scale [expr {1 + $u * $u}]
        set x [expr {-$gain / $scale}]
        set y [expr {-$gain * $u / $scale}]
        foreach pole $poles {
            set u [expr {$freq / double($pole)}]
            set scale [expr {1 + $u * $u}]
            lassign [list [expr {($x + $y * $u) / $scale}] [expr {($y - $x * $u) / $scale}]] x y
        }
        lappend re $x
        lappend im $y
    }
    list $re $im
}

proc log_sweep {start stop per_decade} {
    set freqs {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend freqs [expr {$start * 10 ** (double($k) / $per_decade)}]
    }
    return $freqs
}

# Loop gain from magnitudes and phases in degrees
proc polar_loop {magnitudes phases} {
    set re {}
    set im {}
    foreach magnitude $magnitudes phase $phases {
        lappend re [expr {$magnitude * cos($phase * $::pi / 180)}]
        lappend im [expr {$magnitude * sin($phase * $::pi / 180)}]
    }
    list $re $im
}

proc fails {script} {
    set status [catch {uplevel 1 $script} message options]
    if {$status != 1} {
        return "no error"
    }
    lindex [dict get $options -errorcode] 0
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# read_columns

test measure-read-1 "four columns of a two-vector wrdata file" -body {
    measure::read_columns [file join $here cases wrdata_two_vectors.txt] 4
} -result {{0.0 1e-9 2.5e-9 4e-9} {1.0 1.25 1.5 1.75} {0.0 1e-9 2.5e-9 4e-9} {-0.5 -0.25 0.0 0.25}}

test measure-read-2 "a vector-name header is skipped" -body {
    lindex [measure::read_columns [file join $here cases wrdata_header.txt] 4] 3
} -result {0.4 0.39}

test measure-read-3 "garbled, short, NaN, empty, blank and missing files fail" -body {
    set results {}
    foreach name {wrdata_garbled wrdata_short_row wrdata_nan wrdata_empty wrdata_blank no_such_file} {
        lappend results [fails {measure::read_columns [file join $here cases $name.txt] 4}]
    }
    set results
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE}

test measure-read-4 "a wrong column count fails" -body {
    fails {measure::read_columns [file join $here cases wrdata_two_vectors.txt] 2}
} -result MEASURE

# resample

test measure-resample-1 "uneven ramp onto four points, end excluded" -body {
    measure::resample {0 0.5 2 3} {0 5 20 30} 0 2 4
} -result {0.0 5.0 10.0 15.0}

test measure-resample-2 "interpolation inside uneven steps" -body {
    measure::resample {0 1 4} {10 20 -10} 0.5 3.5 3
} -result {15.0 15.0 5.0}

test measure-resample-3 "bad windows and inputs fail" -body {
    list \
        [fails {measure::resample {0 1 2} {0 1 2} -0.1 1 4}] \
        [fails {measure::resample {0 1 2} {0 1 2} 0 2.1 4}] \
        [fails {measure::resample {0 1 2} {0 1 2} 1 1 4}] \
        [fails {measure::resample {0 1 2} {0 1 2} 0 2 1}] \
        [fails {measure::resample {0 1 2} {0 1} 0 2 4}] \
        [fails {measure::resample {0 2 1} {0 1 2} 0 1 4}] \
        [fails {measure::resample {0 1 2} {0 abc 2} 0 2 4}] \
        [fails {measure::resample {0 1 2} {0 nan 2} 0 2 4}] \
        [fails {measure::resample {} {} 0 2 4}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE}

# mean

test measure-mean-1 "ramp on an uneven grid, window edges inside steps" -body {
    set times [uneven_times 1.0 37]
    set values {}
    foreach time $times {
        lappend values [expr {3 * $time + 1}]
    }
    list [near [measure::mean $times $values 0.13 0.87] 2.5 1e-12] \
        [near [measure::mean $times $values 0.2 0.5] 2.05 1e-12] \
        [near [measure::mean $times $values 0 1] 2.5 1e-12]
} -result {ok ok ok}

test measure-mean-2 "trapezoid cut at both edges by interpolation" -body {
    list [near [measure::mean {0 1 3 4} {0 2 2 0} 0.5 3.5] [expr {5.5 / 3}] 1e-12] \
        [near [measure::mean {0 1 3 4} {0 2 2 0} 0.5 0.75] 1.25 1e-12] \
        [near [measure::mean {0 1 3 4} {0 -2 -2 0} 3 4] -1 1e-12]
} -result {ok ok ok}

# Exact mean of a cosine of frequency freq over [t0, t1]
proc cosine_mean {amplitude freq phase t0 t1} {
    set start [expr {2 * $::pi * $freq * $t0 + $phase * $::pi / 180}]
    set end [expr {2 * $::pi * $freq * $t1 + $phase * $::pi / 180}]
    expr {$amplitude * (sin($end) - sin($start)) / (2 * $::pi * $freq * ($t1 - $t0))}
}

test measure-mean-3 "sine over whole periods leaves its offset, a part period does not" -body {
    set times [uneven_times 1e-6 4000]
    set values [cosines $times 0.7 {{0.3 10e6 23} {0.1 30e6 -70}}]
    set part [expr {0.7 + [cosine_mean 0.3 10e6 23 0.15e-6 0.175e-6] + [cosine_mean 0.1 30e6 -70 0.15e-6 0.175e-6]}]
    list [near [measure::mean $times $values 0.15e-6 0.45e-6] 0.7 1e-5] \
        [near [measure::mean $times $values 0.15e-6 0.175e-6] $part 1e-4]
} -result {ok ok}

test measure-mean-4 "windows outside the data and garbled inputs fail" -body {
    list \
        [fails {measure::mean {0 1 2} {0 1 2} -0.1 1}] \
        [fails {measure::mean {0 1 2} {0 1 2} 0 2.1}] \
        [fails {measure::mean {0 1 2} {0 1 2} 1 1}] \
        [fails {measure::mean {0 1 2} {0 1 2} 1.5 0.5}] \
        [fails {measure::mean {0 1 2} {0 1} 0 2}] \
        [fails {measure::mean {0 2 1} {0 1 2} 0 1}] \
        [fails {measure::mean {0 1 2} {0 abc 2} 0 2}] \
        [fails {measure::mean {0 1 2} {0 nan 2} 0 2}] \
        [fails {measure::mean {0 1 2} {0 1 2} 0 x}] \
        [fails {measure::mean {1} {1} 1 1}] \
        [fails {measure::mean {} {} 0 1}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE}

# both_below

# Trapezoid clock from 0 to 1.8 V: falls at start, stays low for low, rises, and repeats every period
proc trapezoid_clock {times period start edge low} {
    set values {}
    foreach time $times {
        set phase [expr {fmod($time - $start + 10 * $period, $period)}]
        if {$phase < $edge} {
            lappend values [expr {1.8 * (1 - $phase / $edge)}]
        } elseif {$phase < $edge + $low} {
            lappend values 0.0
        } elseif {$phase < 2 * $edge + $low} {
            lappend values [expr {1.8 * ($phase - $edge - $low) / $edge}]
        } else {
            lappend values 1.8
        }
    }
    return $values
}

# Uneven grid over four 400 ps periods holding every corner of both clocks, none of their crossings
proc clock_times {} {
    set times [uneven_times 1.6e-9 317]
    for {set k 0} {$k < 4} {incr k} {
        foreach corner {100 130 150 180 280 300 330 350} {
            lappend times [expr {($k * 400 + $corner) * 1e-12}]
        }
    }
    lsort -real -unique $times
}

# First clock below 0.9 V over 125 .. 325 ps, second over 305 .. 555 ps: both at 125 .. 155 and 305 .. 325
test measure-below-1 "two clocks on an uneven grid, window edges inside an open time" -body {
    set times [clock_times]
    set first [trapezoid_clock $times 400e-12 100e-12 50e-12 150e-12]
    set second [trapezoid_clock $times 400e-12 280e-12 50e-12 200e-12]
    list [near [measure::both_below $times $first $second 0.9 140e-12 1510e-12] 170e-12 1e-18] \
        [near [measure::both_below $times $first $second 0.9 0 1.6e-9] 200e-12 1e-18] \
        [near [measure::both_below $times $first $second 0.9 130e-12 150e-12] 20e-12 1e-18] \
        [near [measure::both_below $times $first $second 0.9 160e-12 300e-12] 0 1e-18]
} -result {ok ok ok ok}

test measure-below-2 "either order of the signals" -body {
    set times [clock_times]
    set first [trapezoid_clock $times 400e-12 100e-12 50e-12 150e-12]
    set second [trapezoid_clock $times 400e-12 280e-12 50e-12 200e-12]
    list [near [measure::both_below $times $second $first 0.9 140e-12 1510e-12] 170e-12 1e-18] \
        [near [measure::both_below $times $second $first 0.9 1.21e-9 1.52e-9] 45e-12 1e-18]
} -result {ok ok}

test measure-below-3 "another threshold moves every crossing" -body {
    set times [clock_times]
    set first [trapezoid_clock $times 400e-12 100e-12 50e-12 150e-12]
    set second [trapezoid_clock $times 400e-12 280e-12 50e-12 200e-12]
    # At 0.45 V: first below over 137.5 .. 312.5 ps, second over 317.5 .. 542.5 ps; both at 137.5 .. 142.5
    near [measure::both_below $times $first $second 0.45 0 1.6e-9] 20e-12 1e-18
} -result ok

test measure-below-4 "clocks that never open together give zero" -body {
    set times [clock_times]
    set first [trapezoid_clock $times 400e-12 100e-12 50e-12 150e-12]
    # Below 0.9 V over 335 .. 515 ps only, while the first is high
    set second [trapezoid_clock $times 400e-12 310e-12 50e-12 130e-12]
    list [measure::both_below $times $first $second 0.9 0 1.6e-9] \
        [measure::both_below $times $second $first 0.9 0 1.6e-9]
} -result {0.0 0.0}

# Above 0.3 V: first over 308.3 .. 541.7 ps, second over 538.3 .. 721.7 ps, each period of 400 ps
test measure-above-1 "overlap of two clocks above a threshold, in both orders" -body {
    set times [clock_times]
    set first [trapezoid_clock $times 400e-12 100e-12 50e-12 150e-12]
    set second [trapezoid_clock $times 400e-12 280e-12 50e-12 200e-12]
    list [near [measure::both_above_pct $times $first $second 0.3 0 1.6e-9] 4.16667 1e-4] \
        [near [measure::both_above_pct $times $second $first 0.3 0 1.6e-9] 4.16667 1e-4] \
        [near [measure::both_above_pct $times $first $second 0.9 0 1.6e-9] 0 1e-9]
} -result {ok ok ok}

test measure-above-2 "garbled and missing inputs fail" -body {
    list \
        [fails {measure::both_above_pct {0 1 2} {0 abc 0} {0 0 0} 0.9 0 2}] \
        [fails {measure::both_above_pct {0 1 2} {0 0 0} {0 0} 0.9 0 2}] \
        [fails {measure::both_above_pct {0 1 2} {0 0 0} {0 0 0} x 0 2}] \
        [fails {measure::both_above_pct {} {} {} 0.9 0 1}]
} -result {MEASURE MEASURE MEASURE MEASURE}

test measure-below-5 "garbled, unequal, missing and outside inputs fail" -body {
    list \
        [fails {measure::both_below {0 1 2} {0 0 0} {0 0} 0.9 0 2}] \
        [fails {measure::both_below {0 1 2} {0 0} {0 0 0} 0.9 0 2}] \
        [fails {measure::both_below {0 1 2} {0 abc 0} {0 0 0} 0.9 0 2}] \
        [fails {measure::both_below {0 1 2} {0 0 0} {0 nan 0} 0.9 0 2}] \
        [fails {measure::both_below {0 1 2} {0 0 0} {0 0 0} x 0 2}] \
        [fails {measure::both_below {0 2 1} {0 0 0} {0 0 0} 0.9 0 1}] \
        [fails {measure::both_below {0 1 2} {0 0 0} {0 0 0} 0.9 -1 2}] \
        [fails {measure::both_below {0 1 2} {0 0 0} {0 0 0} 0.9 0 3}] \
        [fails {measure::both_below {0 1 2} {0 0 0} {0 0 0} 0.9 1 1}] \
        [fails {measure::both_below {1} {0} {0} 0.9 1 1}] \
        [fails {measure::both_below {} {} {} 0.9 0 1}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE}

# dft_bin

test measure-dft-1 "cosine on an uneven grid, window not starting at zero" -body {
    set times [uneven_times 1e-6 4000]
    set values [cosines $times 0.5 {{0.3 10e6 40} {0.05 30e6 10}}]
    lassign [measure::dft_bin $times $values 10e6 0.125e-6 0.925e-6] amplitude phase
    list [near $amplitude 0.3 3e-4] [near $phase 40 0.1]
} -result {ok ok}

test measure-dft-2 "phase in the third quadrant keeps its sign" -body {
    set times [uneven_times 1e-6 4000]
    set values [cosines $times 0 {{1.2 10e6 -125}}]
    lassign [measure::dft_bin $times $values 10e6 0.1e-6 0.9e-6] amplitude phase
    list [near $amplitude 1.2 1.2e-3] [near $phase -125 0.1]
} -result {ok ok}

test measure-dft-3 "explicit point count" -body {
    set times [uneven_times 1e-6 4000]
    set values [cosines $times 0 {{0.7 5e6 90}}]
    lassign [measure::dft_bin $times $values 5e6 0 0.8e-6 2000] amplitude phase
    list [near $amplitude 0.7 7e-4] [near $phase 90 0.1]
} -result {ok ok}

test measure-dft-4 "under one cycle or outside the data fails" -body {
    set times [uneven_times 1e-6 400]
    set values [cosines $times 0 {{1 10e6 0}}]
    list \
        [fails {measure::dft_bin $times $values 10e6 0 0.05e-6}] \
        [fails {measure::dft_bin $times $values 10e6 0.5e-6 1.1e-6}] \
        [fails {measure::dft_bin $times $values 0 0 1e-6}] \
        [fails {measure::dft_bin $times [lrange $values 1 end] 10e6 0 1e-6}]
} -result {MEASURE MEASURE MEASURE MEASURE}

# Two tones and their products

test measure-tones-1 "unequal tones and products" -body {
    set times [uneven_times 1.5e-6 12000]
    set values [cosines $times 0.01 {{0.2 4e6 10} {0.1 6e6 -50} {0.0005 2e6 70} {0.004 8e6 -160}}]
    set amplitudes [measure::tone_amplitudes $times $values {4e6 6e6 2e6 8e6} 0.5e-6 1.5e-6]
    lassign $amplitudes f1 f2 low high
    list [near $f1 0.2 2e-4] [near $f2 0.1 1e-4] [near $low 0.0005 5e-6] [near $high 0.004 4e-5] \
        [near [measure::im3_dbc $f1 $f2 $low $high] -27.959 0.05]
} -result {ok ok ok ok ok}

test measure-im3-1 "lower product worse, each against its own tone" -body {
    near [measure::im3_dbc 0.2 0.1 0.004 0.0005] -33.979 0.001
} -result ok

test measure-im3-2 "upper product worse, each against its own tone" -body {
    near [measure::im3_dbc 0.2 0.1 0.0005 0.004] -27.959 0.001
} -result ok

test measure-im3-3 "zero, negative and garbled amplitudes fail" -body {
    list \
        [fails {measure::im3_dbc 0.2 0.1 0 0.004}] \
        [fails {measure::im3_dbc 0.2 -0.1 0.001 0.004}] \
        [fails {measure::im3_dbc 0.2 0.1 abc 0.004}] \
        [fails {measure::im3_dbc 0.2 0.1 0.001}]
} -result {MEASURE MEASURE MEASURE TCL}

# Two tones through the LO

# upper side: tones at f_LO + 4 and + 6 MHz, products at + 2 and + 8 MHz; lower side mirrored
proc sidebands {times upper lower} {
    set components {}
    foreach {side amplitudes} [list 1 $upper -1 $lower] {
        foreach offset {4e6 6e6 2e6 8e6} amplitude $amplitudes phase {10 -50 70 -160} {
            lappend components [list $amplitude [expr {100e6 + $side * $offset}] [expr {$side * $phase}]]
        }
    }
    return [cosines $times 0.02 $components]
}

test measure-rfim3-1 "upper sideband worse, each product against its own tone" -body {
    set times [uneven_times 1e-6 40000]
    set values [sidebands $times {0.2 0.1 0.0005 0.004} {0.2 0.1 0.002 0.0002}]
    lassign [measure::rf_im3_dbc $times $values 100e6 4e6 6e6 0.5e-6 1e-6] lower upper worst
    list [near $lower -40.0 0.05] [near $upper -27.959 0.05] [near $worst -27.959 0.05]
} -result {ok ok ok}

test measure-rfim3-2 "lower sideband worse" -body {
    set times [uneven_times 1e-6 40000]
    set values [sidebands $times {0.2 0.1 0.002 0.0002} {0.2 0.1 0.0005 0.004}]
    lassign [measure::rf_im3_dbc $times $values 100e6 4e6 6e6 0.5e-6 1e-6] lower upper worst
    list [near $lower -27.959 0.05] [near $upper -40.0 0.05] [near $worst -27.959 0.05]
} -result {ok ok ok}

test measure-rfim3-3 "tones out of order or past the LO, garbled and missing input fail" -body {
    set times [uneven_times 1e-6 4000]
    set values [sidebands $times {0.2 0.1 0.002 0.0002} {0.2 0.1 0.0005 0.004}]
    list \
        [fails {measure::rf_im3_dbc $times $values 100e6 6e6 4e6 0.5e-6 1e-6}] \
        [fails {measure::rf_im3_dbc $times $values 8e6 4e6 6e6 0.5e-6 1e-6}] \
        [fails {measure::rf_im3_dbc $times $values abc 4e6 6e6 0.5e-6 1e-6}] \
        [fails {measure::rf_im3_dbc $times [lrange $values 1 end] 100e6 4e6 6e6 0.5e-6 1e-6}] \
        [fails {measure::rf_im3_dbc $times $values 100e6 4e6 6e6 0.5e-6 2e-6}] \
        [fails {measure::rf_im3_dbc {} {} 100e6 4e6 6e6 0.5e-6 1e-6}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE}

# Power figures

test measure-power-1 "average power of a sinusoid" -body {
    list [near [measure::carrier_power 0.1] 5e-5 1e-15] [near [measure::carrier_power 0.1 50] 1e-4 1e-15]
} -result {ok ok}

test measure-power-2 "bad amplitude or load fails" -body {
    list [fails {measure::carrier_power abc}] [fails {measure::carrier_power -0.1}] \
        [fails {measure::carrier_power 0.1 0}] [fails {measure::carrier_power nan}]
} -result {MEASURE MEASURE MEASURE MEASURE}

test measure-db-1 "ratio in both orders" -body {
    list [near [measure::db_below 1e-3 1e-7] 40 1e-9] [near [measure::db_below 1e-7 1e-3] -40 1e-9]
} -result {ok ok}

test measure-db-2 "non-positive or garbled powers fail" -body {
    list [fails {measure::db_below 1e-3 0}] [fails {measure::db_below -1e-3 1e-7}] \
        [fails {measure::db_below 1e-3 ""}] [fails {measure::db_below inf 1e-7}]
} -result {MEASURE MEASURE MEASURE MEASURE}

# Phase margin

test measure-pm-1 "first-order loop, DC gain 100, pole at 1 MHz" -body {
    set freqs [log_sweep 1e3 1e10 40]
    lassign [pole_loop 100 {1e6} $freqs] re im
    lassign [lindex [measure::loop_crossings $freqs $re $im] 0] crossing margin
    list [near $margin 90.573 0.05] [near [expr {$crossing / 99.995e6}] 1 0.005]
} -result {ok ok}

test measure-pm-7 "crossing interpolated in log frequency on a one-per-decade sweep" -body {
    set freqs [log_sweep 1e3 1e10 1]
    lassign [pole_loop 100 {3e5} $freqs] re im
    lassign [lindex [measure::loop_crossings $freqs $re $im] 0] crossing margin
    near [expr {$crossing / 29.9985e6}] 1 0.01
} -result ok

test measure-pm-2 "second-order loop, DC gain 1000, poles at 10 kHz and 5 MHz" -body {
    set freqs [log_sweep 1e2 1e10 40]
    lassign [pole_loop 1000 {1e4 5e6} $freqs] re im
    near [measure::phase_margin $freqs $re $im] 38.760 0.1
} -result ok

test measure-pm-3 "phase past -180 degrees is unwrapped" -body {
    set freqs [log_sweep 1e2 1e10 40]
    lassign [pole_loop 1000 {1e5 1e6 1e6} $freqs] re im
    near [measure::phase_margin $freqs $re $im] -64.058 0.3
} -result ok

test measure-pm-4 "three crossings, worst last" -body {
    lassign [polar_loop {10 0.5 2 0.1} {-90 -100 -150 -170}] re im
    near [measure::phase_margin {1 10 100 1000} $re $im] 25.372 0.001
} -result ok

test measure-pm-5 "three crossings, worst first" -body {
    lassign [polar_loop {10 0.5 2 0.1} {-60 -175 -100 -100}] re im
    near [measure::phase_margin {1 10 100 1000} $re $im] 31.609 0.001
} -result ok

test measure-pm-6 "no crossing, low start, inverted loop and garbled input fail" -body {
    set freqs [log_sweep 1e3 1e10 10]
    lassign [pole_loop 1e6 {1e9} $freqs] re_high im_high
    lassign [pole_loop 0.5 {1e6} $freqs] re_low im_low
    lassign [pole_loop -100 {1e6} $freqs] re_inverted im_inverted
    lassign [pole_loop 100 {1e6} $freqs] re im
    list \
        [fails {measure::phase_margin $freqs $re_high $im_high}] \
        [fails {measure::phase_margin $freqs $re_low $im_low}] \
        [fails {measure::phase_margin $freqs $re_inverted $im_inverted}] \
        [fails {measure::phase_margin $freqs [lrange $re 1 end] $im}] \
        [fails {measure::phase_margin [lreverse $freqs] $re $im}] \
        [fails {measure::phase_margin $freqs [lreplace $re 3 3 abc] $im}] \
        [fails {measure::phase_margin {} {} {}}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE}

# Phase margin of a loop unstable when broken

proc message_of {script} {
    catch {uplevel 1 $script} message
    return $message
}

test measure-pmu-1 "one right-half-plane pole, K 2: crossing at p sqrt(3), margin 60 deg" -body {
    set freqs [log_sweep 1 1e10 40]
    lassign [unstable_loop 2 1e6 {} $freqs] re im
    near [measure::phase_margin_open_unstable $freqs $re $im] 60.0 0.05
} -result ok

test measure-pmu-2 "K 4 with a left-half-plane pole ten times above the unstable one" -body {
    # |T| = 1 at u = f / p with (1 + u^2)(1 + u^2 / 100) = 16, u = 3.62513; margin atan(u) - atan(u / 10)
    set freqs [log_sweep 1 1e10 40]
    lassign [unstable_loop 4 1e6 {1e7} $freqs] re im
    near [measure::phase_margin_open_unstable $freqs $re $im] 54.652 0.05
} -result ok

test measure-pmu-3 "pole ten times below the unstable one: starts above the axis, negative margin" -body {
    # closed loop s^2 / (p q) + s (1/p - 1/q) + K - 1 has two right-half-plane roots; u = 0.362513
    set freqs [log_sweep 1 1e10 40]
    lassign [unstable_loop 4 1e6 {1e5} $freqs] re im
    list [expr {[lindex $im 0] > 0}] [near [measure::phase_margin_open_unstable $freqs $re $im] -54.652 0.05]
} -result {1 ok}

test measure-pmu-4 "three crossings, start just above the axis, worst first" -body {
    # start read as -181 deg; crossings at -134.114, -125 and -123.060 deg
    lassign [polar_loop {10 0.5 2 0.1} {179 -120 -130 -100}] re im
    near [measure::phase_margin_open_unstable {1 10 100 1000} $re $im] 45.886 0.001
} -result ok

test measure-pmu-5 "three crossings, worst last" -body {
    # crossings at -118.510, -125 and -154.628 deg
    lassign [polar_loop {10 0.5 2 0.1} {-180 -100 -150 -170}] re im
    near [measure::phase_margin_open_unstable {1 10 100 1000} $re $im] 25.372 0.001
} -result ok

test measure-pmu-6 "a normal loop, a start between -1 and 0, or off the negative axis asks for phase_margin" -body {
    set freqs [log_sweep 1 1e10 20]
    lassign [pole_loop 100 {1e6} $freqs] re_normal im_normal
    lassign [unstable_loop 0.5 1e6 {} $freqs] re_small im_small
    lassign [polar_loop {10 5 0.5} {-165 -150 -120}] re_off im_off
    set result {}
    foreach case [list [list $freqs $re_normal $im_normal] [list $freqs $re_small $im_small] \
            [list {1 10 100} $re_off $im_off]] {
        lappend result [fails {measure::phase_margin_open_unstable {*}$case}] \
            [string match "*use phase_margin" [message_of {measure::phase_margin_open_unstable {*}$case}]]
    }
    set result
} -result {MEASURE 1 MEASURE 1 MEASURE 1}

test measure-pmu-7 "no crossing, garbled and missing input fail" -body {
    set freqs [log_sweep 1 1e10 20]
    lassign [unstable_loop 2 1e6 {} $freqs] re im
    set low [lrange $freqs 0 100]
    list \
        [fails {measure::phase_margin_open_unstable $low [lrange $re 0 100] [lrange $im 0 100]}] \
        [fails {measure::phase_margin_open_unstable $freqs [lrange $re 1 end] $im}] \
        [fails {measure::phase_margin_open_unstable $freqs $re [lrange $im 1 end]}] \
        [fails {measure::phase_margin_open_unstable [lreverse $freqs] $re $im}] \
        [fails {measure::phase_margin_open_unstable [lreplace $freqs 0 0 0] $re $im}] \
        [fails {measure::phase_margin_open_unstable $freqs [lreplace $re 3 3 abc] $im}] \
        [fails {measure::phase_margin_open_unstable $freqs $re [lreplace $im 0 0 nan]}] \
        [fails {measure::phase_margin_open_unstable {} {} {}}] \
        [fails {measure::phase_margin_open_unstable $freqs $re}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE TCL}

test measure-pmu-8 "phase_margin still rejects a return ratio below -1" -body {
    set freqs [log_sweep 1 1e10 20]
    lassign [unstable_loop 2 1e6 {} $freqs] re im
    fails {measure::phase_margin $freqs $re $im}
} -result MEASURE

# Common-mode error

test measure-cm-1 "largest deviation on either side" -body {
    list [near [measure::cm_error_mv {0.951 0.980 0.935} 0.95] 30 1e-9] \
        [near [measure::cm_error_mv {0.951 0.965 0.905} 0.95] 45 1e-9]
} -result {ok ok}

test measure-cm-2 "worst of several signals, in both orders" -body {
    list \
        [near [measure::cm_error_worst_mv {{0.951 0.980 0.935} 0.95 {0.48 0.50 0.455} 0.49}] 35 1e-9] \
        [near [measure::cm_error_worst_mv {{0.48 0.50 0.455} 0.49 {0.951 0.980 0.935} 0.95}] 35 1e-9] \
        [near [measure::cm_error_worst_mv {{0.951 0.980 0.935} 0.95 {0.49 0.50 0.48} 0.49}] 30 1e-9] \
        [near [measure::cm_error_worst_mv {{0.49 0.50 0.48} 0.49 {0.951 0.980 0.935} 0.95}] 30 1e-9]
} -result {ok ok ok ok}

test measure-cm-3 "empty, garbled and unpaired inputs fail" -body {
    list \
        [fails {measure::cm_error_mv {} 0.95}] \
        [fails {measure::cm_error_mv {0.9 x} 0.95}] \
        [fails {measure::cm_error_mv {0.9} nan}] \
        [fails {measure::cm_error_worst_mv {{0.9 0.91} 0.95 {0.5}}}] \
        [fails {measure::cm_error_worst_mv {}}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE}

# Settling time

test measure-settle-1 "exponential rise and fall" -body {
    set times [uneven_times 10e-6 20000]
    set rise {}
    set fall {}
    foreach time $times {
        lappend rise [expr {1 - exp(-$time / 1e-6)}]
        lappend fall [expr {1 + 0.5 * exp(-$time / 1e-6)}]
    }
    list [near [measure::settle_time $times $rise 1 0.01 0] 4.6052e-6 1e-9] \
        [near [measure::settle_time $times $rise 1 0.01 1e-6] 3.6052e-6 1e-9] \
        [near [measure::settle_time $times $fall 1 0.01 0] 3.9120e-6 1e-9]
} -result {ok ok ok}

test measure-settle-2 "last entry into the band from above and from below" -body {
    list \
        [near [measure::settle_time {0 1 2 3 4 5 6} {0 1.2 0.95 1.03 1.0 1.0 1.0} 1 0.02 0.5] 2.8333 1e-4] \
        [near [measure::settle_time {0 1 2 3 4 5 6} {0 1.2 1.05 0.97 1.0 1.0 1.0} 1 0.02 0.5] 2.8333 1e-4] \
        [near [measure::settle_time {0 1 2 3 4 5 6} {0 1.2 0.95 1.0 1.03 1.0 1.0} 1 0.02 0.5] 3.8333 1e-4]
} -result {ok ok ok}

test measure-settle-3 "already settled gives zero" -body {
    measure::settle_time {0 1 2 3} {1.001 0.999 1.0 1.0} 1 0.01 1
} -result 0.0

test measure-settle-4 "unsettled, empty and garbled inputs fail" -body {
    list \
        [fails {measure::settle_time {0 1 2 3} {0 0.5 0.9 0.95} 1 0.01 0}] \
        [fails {measure::settle_time {} {} 1 0.01 0}] \
        [fails {measure::settle_time {0 1 2} {0 1 1} 1 0.01 5}] \
        [fails {measure::settle_time {0 1 2} {0 1} 1 0.01 0}] \
        [fails {measure::settle_time {0 1 2} {0 1 1} 1 0 0}] \
        [fails {measure::settle_time {0 1 2} {0 nan 1} 1 0.01 0}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE}

# DAC step

# Gain 1.5 exactly by least squares; the two end points alone give 1.495
set dac_gain {-0.2 -0.295 -0.1 -0.148 0.1 0.156 0.2 0.303}

# 0.95 mV per code at the input, falling with the code, -2 mV at the reset code
set dac_codes {0 0.0426 32 -0.003 63 -0.047175}

proc dac_near {result expected} {
    set checks {}
    foreach value $result wanted $expected {
        lappend checks [near $value $wanted 1e-9]
    }
    return $checks
}

test measure-dac-1 "known step, range and offset" -body {
    dac_near [measure::dac_step $dac_gain $dac_codes] {0.95 59.85 -2.0}
} -result {ok ok ok}

test measure-dac-2 "codes and levels in any order, as floating keys, extra codes ignored" -body {
    list [dac_near [measure::dac_step {0.2 0.303 -0.1 -0.148 -0.2 -0.295 0.1 0.156} \
                        {63.0 -0.047175 16.0 0.0198 0.0 0.0426 32.0 -0.003}] {0.95 59.85 -2.0}] \
        [dac_near [measure::dac_step $dac_gain {32 -0.003 63 -0.047175 0 0.0426}] {0.95 59.85 -2.0}]
} -result {{ok ok ok} {ok ok ok}}

test measure-dac-3 "an inverting channel keeps the range positive and turns the offset" -body {
    dac_near [measure::dac_step {-0.2 0.3 0.2 -0.3} $dac_codes] {0.95 59.85 2.0}
} -result {ok ok ok}

test measure-dac-4 "two levels give the plain slope" -body {
    dac_near [measure::dac_step {0 0.001 0.2 0.151} {0 0.02475 32 0.00075 63 -0.0225}] {1.0 63.0 1.0}
} -result {ok ok ok}

test measure-dac-5 "too few levels, zero gain, missing codes and garbled input fail" -body {
    list \
        [fails {measure::dac_step {0.1 0.15} $dac_codes}] \
        [fails {measure::dac_step {0.1 0.15 0.1 0.16} $dac_codes}] \
        [fails {measure::dac_step {-0.1 0.01 0.1 0.01} $dac_codes}] \
        [fails {measure::dac_step $dac_gain {0 0.0426 63 -0.047175}}] \
        [fails {measure::dac_step $dac_gain {32 -0.003 63 -0.047175}}] \
        [fails {measure::dac_step $dac_gain {0 0.0426 32 -0.003}}] \
        [fails {measure::dac_step $dac_gain {0 0.0426 32 -0.003 63 -0.047175 32.0 -0.002}}] \
        [fails {measure::dac_step {-0.2 abc 0.2 0.3} $dac_codes}] \
        [fails {measure::dac_step {-0.2 -0.3 x 0.3} $dac_codes}] \
        [fails {measure::dac_step $dac_gain {0 0.0426 32 nan 63 -0.047175}}] \
        [fails {measure::dac_step $dac_gain {zero 0.0426 32 -0.003 63 -0.047175}}] \
        [fails {measure::dac_step {-0.2 -0.3 0.2} $dac_codes}] \
        [fails {measure::dac_step $dac_gain {0 0.0426 32}}] \
        [fails {measure::dac_step {} $dac_codes}] \
        [fails {measure::dac_step $dac_gain "\{0 1"}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE}

# Device noise

test measure-noise-1 "root-sum-square of the device totals only, not their components" -body {
    format %.4e [measure::device_noise [file join $here cases noise_devices.txt] \
        {onoise.m.xdut.xquad.x*.msky130_fd_pr__nfet_01v8}]
} -result 5.0000e-12

test measure-noise-2 "another block's device is not counted" -body {
    format %.4e [measure::device_noise [file join $here cases noise_devices.txt] \
        {onoise.m.xdut.xgm.*.msky130_fd_pr__nfet_01v8_lvt}]
} -result 5.0000e-09

test measure-noise-3 "garbled, unparsed, unmatched and missing listings fail" -body {
    list \
        [fails {measure::device_noise [file join $here cases noise_devices_garbled.txt] {onoise.m.*}}] \
        [fails {measure::device_noise [file join $here cases noise_devices_unparsed.txt] {onoise.m.*}}] \
        [fails {measure::device_noise [file join $here cases noise_devices.txt] {onoise.m.xdut.xnone.*}}] \
        [fails {measure::device_noise [file join $here cases no_such_listing.txt] {onoise.m.*}}]
} -result {MEASURE MEASURE MEASURE MEASURE}

# white_noise and square_fold

proc white_listing {name lines} {
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set white_lines {
    "frequency = 1.0000000000e+06"
    "inoise_spectrum = 3.0e-08"
    "onoise_spectrum = 9.0e-09"
    "onoise.m.xdut.xgm.xms1.msky130_fd_pr__nfet_01v8 = 5.0e-09"
    "onoise.m.xdut.xgm.xms1.msky130_fd_pr__nfet_01v8.1overf = 3.0e-09"
    "onoise.m.xdut.xgm.xms1.msky130_fd_pr__nfet_01v8.id = 4.0e-09"
    "onoise_r.xdut.xgm.xr1.x0.rbody = 2.0e-09"
    "onoise_r.xdut.xgm.xr1.x0.rbody_1overf = 0.0"
    "onoise_r.xdut.xgm.xr1.x0.rbody_thermal = 2.0e-09"
    "onoise.m.xdut.xdac.xmu1.msky130_fd_pr__nfet_01v8 = 1.3e-09"
    "onoise.m.xdut.xdac.xmu1.msky130_fd_pr__nfet_01v8.1overf = 0.5e-09"
    "onoise.m.xdut.xdac.xmu1.msky130_fd_pr__nfet_01v8.id = 1.2e-09"
    "onoise.m.xdut.xfilter.x1.xm1.msky130_fd_pr__nfet_01v8 = 7.0e-09"
}

test measure-white-1 "white part: each source less its flicker part, parts not counted again, other blocks left out" -body {
    set path [white_listing white_noise.txt $white_lines]
    # xms1: 5^2 - 3^2 = 16, xr1: 4, xmu1: 1.69 - 0.25 = 1.44, the filter device 49 (units of 1e-18)
    set result [list \
        [format %.4e [measure::white_noise $path {onoise*.xdut.xgm.*}]] \
        [format %.4e [measure::white_noise $path {onoise*.xdut.xgm.* onoise*.xdut.xdac.*}]] \
        [format %.4e [measure::white_noise $path {onoise*.xdut.xdac.* onoise*.xdut.x*}]]]
    file delete $path
    set result
} -result {4.4721e-09 4.6303e-09 8.3929e-09}

test measure-white-2 "flicker over the total, garbled, unmatched and missing listings fail" -body {
    set over [white_listing white_over.txt [list \
        "onoise.m.xdut.xgm.xms1.msky130_fd_pr__nfet_01v8 = 3.0e-09" \
        "onoise.m.xdut.xgm.xms1.msky130_fd_pr__nfet_01v8.1overf = 4.0e-09"]]
    set good [white_listing white_good.txt $white_lines]
    set result [list \
        [fails {measure::white_noise $over {onoise*}}] \
        [fails {measure::white_noise [file join $here cases noise_devices_garbled.txt] {onoise.m.*}}] \
        [fails {measure::white_noise [file join $here cases noise_devices_unparsed.txt] {onoise.m.*}}] \
        [fails {measure::white_noise $good {onoise*.xdut.xnone.*}}] \
        [fails {measure::white_noise [file join $here cases no_such_listing.txt] {onoise.m.*}}]]
    file delete $over $good
    set result
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE}

test measure-fold-1 "white noise: the fundamental's image and pi^2/4 - 2 from the odd harmonics" -body {
    lassign [measure::square_fold 1] image harmonics
    lassign [measure::square_fold {1 1 1}] long_image long_harmonics
    list [near $image 1.0 1e-12] [near $harmonics [expr {$pi * $pi / 4 - 2}] 1e-12] \
        [near $long_image 1.0 1e-12] [near $long_harmonics $harmonics 1e-12]
} -result {ok ok ok ok}

test measure-fold-2 "transfers at 2 and 4 f_LO, the last one held above" -body {
    # {0.5 0}: 0.25 through the fundamental and 0.25 / 9 through the third harmonic, nothing above
    # {0 1}: sum of 1 / (2n - 1)^2 + 1 / (2n + 1)^2 over n >= 2, pi^2/4 - 1 - 10/9
    lassign [measure::square_fold {0.5 0}] first_image first_harmonics
    lassign [measure::square_fold {0 1}] second_image second_harmonics
    list [near $first_image 0.25 1e-12] [near $first_harmonics [expr {0.25 / 9}] 1e-12] \
        [near $second_image 0.0 1e-12] [near $second_harmonics [expr {$pi * $pi / 4 - 1 - 10.0 / 9}] 1e-12]
} -result {ok ok ok ok}

test measure-fold-3 "empty, negative and garbled transfers fail" -body {
    list [fails {measure::square_fold {}}] [fails {measure::square_fold {1 -0.1}}] \
        [fails {measure::square_fold {1 abc}}] [fails {measure::square_fold nan}]
} -result {MEASURE MEASURE MEASURE MEASURE}

test measure-fold-4 "transfers read at 2, 4 and 6 f_LO, in ngspice's print of the frequencies" -body {
    set transfers [measure::harmonic_transfers {4.8E+09 9.6000000000e+09 1.44e10} {0.03 0.02 0.01} 2.4e9]
    lassign [measure::square_fold $transfers] image harmonics
    # 0.03^2 (1 + 1/9) - 0.03^2 + 0.02^2 (1/9 + 1/25) + 0.01^2 (1/25 + 1/49) + 0.01^2 (pi^2/4 - 1 - 10/9 - 34/225 - 74/1225)
    set rest [expr {$pi * $pi / 4 - 1 - 10.0 / 9 - 34.0 / 225 - 74.0 / 1225}]
    set wanted [expr {0.0009 / 9 + 0.0004 * 34 / 225 + 0.0001 * 74 / 1225 + 0.0001 * $rest}]
    list $transfers [near $image 0.0009 1e-15] [near $harmonics $wanted 1e-15]
} -result {{0.03 0.02 0.01} ok ok}

test measure-fold-5 "harmonics missing, out of order or off, negative, garbled and unequal lists fail" -body {
    list \
        [fails {measure::harmonic_transfers {9.6e9 14.4e9} {0.02 0.01} 2.4e9}] \
        [fails {measure::harmonic_transfers {9.6e9 4.8e9} {0.02 0.03} 2.4e9}] \
        [fails {measure::harmonic_transfers {4.8e9 9.7e9} {0.03 0.02} 2.4e9}] \
        [fails {measure::harmonic_transfers {4.8e9 9.6e9} {0.03 -0.02} 2.4e9}] \
        [fails {measure::harmonic_transfers {4.8e9 9.6e9} {0.03 abc} 2.4e9}] \
        [fails {measure::harmonic_transfers {4.8e9 9.6e9} {0.03} 2.4e9}] \
        [fails {measure::harmonic_transfers {} {} 2.4e9}] \
        [fails {measure::harmonic_transfers {4.8e9} {0.03} 0}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE MEASURE}

# both_below_pct and switch_threshold

test measure-gap-1 "share of the window with both clocks low, at two thresholds" -body {
    set times [clock_times]
    set first [trapezoid_clock $times 400e-12 100e-12 50e-12 150e-12]
    set second [trapezoid_clock $times 400e-12 280e-12 50e-12 200e-12]
    # At 1.35 V: first below over 112.5 .. 337.5 ps, second over 292.5 .. 567.5 ps, each period;
    # both for 55 + 4 x 45 + 3 x 55 = 400 ps of 1.6 ns
    list [near [measure::both_below_pct $times $first $second 0.9 0 1.6e-9] 12.5 1e-9] \
        [near [measure::both_below_pct $times $first $second 1.35 0 1.6e-9] 25.0 1e-9] \
        [near [measure::both_below_pct $times $second $first 1.35 0 1.6e-9] 25.0 1e-9] \
        [near [measure::both_below_pct $times $first $second 0.9 140e-12 1510e-12] [expr {100 * 170.0 / 1370}] 1e-9]
} -result {ok ok ok ok}

test measure-gap-2 "garbled and outside inputs fail" -body {
    set times {0 1e-10 2e-10}
    list \
        [fails {measure::both_below_pct $times {0 1 2} {0 1} 1 0 2e-10}] \
        [fails {measure::both_below_pct $times {0 x 2} {0 1 2} 1 0 2e-10}] \
        [fails {measure::both_below_pct $times {0 1 2} {0 1 2} nan 0 2e-10}] \
        [fails {measure::both_below_pct $times {0 1 2} {0 1 2} 1 0 3e-10}] \
        [fails {measure::both_below_pct {} {} {} 1 0 2e-10}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE}

test measure-gap-3 "switch threshold is the channel level plus the threshold voltage" -body {
    format %.4f [measure::switch_threshold 0.486 0.812 1.8]
} -result 1.2980

test measure-gap-4 "garbled, negative and supply-high thresholds fail" -body {
    list \
        [fails {measure::switch_threshold 0.486 abc 1.8}] \
        [fails {measure::switch_threshold 0.486 {} 1.8}] \
        [fails {measure::switch_threshold 0.486 -0.2 1.8}] \
        [fails {measure::switch_threshold 0.486 1.4 1.8}] \
        [fails {measure::switch_threshold inf 0.8 1.8}]
} -result {MEASURE MEASURE MEASURE MEASURE MEASURE}

# transient_points

proc case_text {name} {
    set channel [open [file join $::here cases {*}[file split $name]] r]
    set text [read $channel]
    close $channel
    return $text
}

test measure-points-1 "rows of one transient analysis" -body {
    measure::transient_points [case_text cputime_points/spec/gain/tt/run.log.txt]
} -result {42805 1}

test measure-points-2 "a deck simulated twice counts both analyses" -body {
    measure::transient_points [case_text cputime_points/spec/gain/slow_cold/run.log.txt]
} -result {42000 2}

test measure-points-3 "uic transient counted; op, ac and noise rows not" -body {
    list [measure::transient_points [case_text cputime_points/spec/trim/tt/converted/run.log.txt]] \
        [measure::transient_points [case_text cputime_points/spec/noise/tt/run.log.txt]]
} -result {{10000 1} {0 0}}

test measure-points-4 "garbled and missing row counts fail" -body {
    list [fails {measure::transient_points [case_text cputime_garbled/spec/gain/tt/run.log.txt]}] \
        [fails {measure::transient_points [case_text cputime_missing/spec/gain/tt/run.log.txt]}] \
        [fails {measure::transient_points "Initial Transient Solution\nNo. of Data Rows : -3\n"}] \
        [fails {measure::transient_points "Initial Transient Solution\nNo. of Data Rows :\n"}]
} -result {MEASURE MEASURE MEASURE MEASURE}

cleanupTests
