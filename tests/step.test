package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench lib step.tcl]
set pi [expr {acos(-1.0)}]

# Step response of a second-order loop: offset + size * (1 - exp(-zeta wn t) (cos wd t + zeta / sqrt(1 - zeta^2) sin wd t))
# after the step instant, sampled every `interval` seconds
proc second_order {zeta natural offset size start stop interval} {
    set wn [expr {2 * $::pi * $natural}]
    set wd [expr {$wn * sqrt(1 - $zeta * $zeta)}]
    set ratio [expr {$zeta / sqrt(1 - $zeta * $zeta)}]
    set times {}
    set values {}
    set count [expr {int(round($stop / $interval))}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $interval}]
        set value $offset
        if {$time > $start} {
            set u [expr {$time - $start}]
            set value [expr {$offset + $size * (1 - exp(-$zeta * $wn * $u) * (cos($wd * $u) + $ratio * sin($wd * $u)))}]
        }
        lappend times $time
        lappend values $value
    }
    list $times $values
}

# Two columns of a case file, fields kept as text
proc case_columns {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    set times {}
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        lassign [regexp -all -inline {\S+} $line] time value
        lappend times $time
        lappend values $value
    }
    list $times $values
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

# margin of a second-order loop

test step-margin-1 "known damping and margin pairs" -body {
    list [near [step::margin_of_damping 0.2] 22.60 0.05] [near [step::margin_of_damping 0.5] 51.83 0.05] \
        [near [step::margin_of_damping 0.7071] 65.53 0.05]
} -result {ok ok ok}

test step-margin-2 "negative damping gives a negative margin" -body {
    near [step::margin_of_damping -0.2] -22.60 0.05
} -result ok

# ringing

test step-ringing-1 "zeta 0.2 at 30 MHz: decay 3.61 per cycle, 22.6 degrees, 29.4 MHz" -body {
    lassign [second_order 0.2 30e6 0.95 1e-3 100e-9 500e-9 0.1e-9] times values
    set result [step::ringing $times $values 100e-9]
    list [near [dict get $result decay] 3.606 0.02] [near [dict get $result damping] 0.2 0.001] \
        [near [dict get $result margin_deg] 22.60 0.1] [near [dict get $result frequency] 29.394e6 0.1e6]
} -result {ok ok ok ok}

test step-ringing-2 "a step down with zeta 0.1 reads the same as a step up" -body {
    lassign [second_order 0.1 20e6 1.1 -2e-3 50e-9 800e-9 0.1e-9] times values
    set down [step::ringing $times $values 50e-9]
    lassign [second_order 0.1 20e6 1.1 2e-3 50e-9 800e-9 0.1e-9] times values
    set up [step::ringing $times $values 50e-9]
    list [near [dict get $down decay] 1.880 0.01] [near [dict get $down margin_deg] 11.42 0.1] \
        [near [dict get $up decay] [dict get $down decay] 1e-6]
} -result {ok ok ok}

test step-ringing-3 "well damped, zeta 0.5: decay 37.6 per cycle and 51.8 degrees" -body {
    lassign [second_order 0.5 30e6 0.95 1e-3 100e-9 500e-9 0.05e-9] times values
    set result [step::ringing $times $values 100e-9]
    list [near [dict get $result decay] 37.6 0.8] [near [dict get $result margin_deg] 51.83 0.3]
} -result {ok ok}

test step-ringing-4 "an offset in the record does not move the decay" -body {
    lassign [second_order 0.3 30e6 0.0 1e-3 100e-9 500e-9 0.1e-9] times values
    set low [dict get [step::ringing $times $values 100e-9] decay]
    lassign [second_order 0.3 30e6 1.8 1e-3 100e-9 500e-9 0.1e-9] times values
    set high [dict get [step::ringing $times $values 100e-9] decay]
    list [near $low 7.20 0.05] [near $high $low 1e-6]
} -result {ok ok}

test step-ringing-5 "growing ringing reads below one per cycle and a negative margin" -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 3000} {incr k} {
        set time [expr {$k * 0.1e-9}]
        lappend times $time
        lappend values [expr {1e-3 * exp($time / 100e-9) * sin(2 * $pi * 30e6 * $time)}]
    }
    set result [step::ringing $times $values 0]
    list [near [dict get $result decay] [expr {exp(-1 / 3.0)}] 0.005] [expr {[dict get $result margin_deg] < 0}]
} -result {ok 1}

test step-ringing-6 "an exponential settling without ringing fails" -body {
    lassign [case_columns step_ringing_none.txt] times values
    fails {step::ringing $times $values 5e-9}
} -result STEP

test step-ringing-7 "a record of six samples fails" -body {
    lassign [case_columns step_ringing_short.txt] times values
    fails {step::ringing $times $values 0}
} -result STEP

test step-ringing-8 "ringing that ends before its second swing fails" -body {
    lassign [second_order 0.2 30e6 0.95 1e-3 100e-9 120e-9 0.1e-9] times values
    fails {step::ringing $times $values 100e-9}
} -result STEP

test step-ringing-9 "garbled, NaN and repeated-time records fail" -body {
    set results {}
    foreach name {step_ringing_garbled.txt step_ringing_nan.txt step_ringing_unordered.txt} {
        lassign [case_columns $name] times values
        lappend results [fails {step::ringing $times $values 0}]
    }
    set results
} -result {STEP STEP STEP}

test step-ringing-10 "unequal lengths and an empty record fail" -body {
    lassign [second_order 0.2 30e6 0.95 1e-3 100e-9 500e-9 0.1e-9] times values
    list [fails {step::ringing $times [lrange $values 1 end] 100e-9}] [fails {step::ringing {} {} 0}]
} -result {STEP STEP}

cleanupTests
