package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. trim trim.tcl]

# Case files

proc read_case {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set case [dict create table {} rule {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex $line 0]
        set rest [lrange $line 1 end]
        switch -- $key {
            power {
                dict set case table [lindex $rest 0] [lindex $rest 1]
            }
            null - floor - floor_mv - inl - gain {
                dict set case rule $key [lindex $rest 0]
            }
            converted - step_mv - outcome - error - code - vertex - c2 - after_db - before_db {
                dict set case $key [lindex $rest 0]
            }
            measured {
                dict set case measured $rest
            }
            default {
                error "$path: unknown key $key"
            }
        }
    }
    foreach key {converted step_mv outcome} {
        if {![dict exists $case $key]} {
            error "$path: no $key"
        }
    }
    return $case
}

# A table entry wins over the rule
proc case_power {case code} {
    if {[dict exists $case table $code]} {
        return [dict get $case table $code]
    }
    set rule [dict get $case rule]
    if {![dict exists $rule null]} {
        error "case has neither a rule nor a power for code $code"
    }
    set step [dict get $case step_mv]
    set gain [expr {[dict exists $rule gain] ? [dict get $rule gain] : 1.0}]
    set inl [expr {[dict exists $rule inl] ? [dict get $rule inl] : 0.0}]
    if {[dict exists $rule floor_mv]} {
        set floor_mv [dict get $rule floor_mv]
    } elseif {[dict exists $rule floor]} {
        set floor_mv [expr {[dict get $rule floor] * $step}]
    } else {
        set floor_mv 0.0
    }

    # Codes from the major carry up carry the INL
    set effective [expr {$code >= 32 ? $code + $inl : double($code)}]
    set offset_mv [expr {($effective - [dict get $rule null]) * $gain * $step}]
    return [expr {[dict get $case converted] * ($offset_mv ** 2 + $floor_mv ** 2) / 200.0 ** 2}]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Compare a result or failure with the case's expectation
proc check_case {case status result options} {
    set problems {}
    if {[dict get $case outcome] eq "pass"} {
        if {$status != 0} {
            return [list "expected a pass, got: $result ([dict get $options -errorcode])"]
        }
        set figures $result
    } else {
        if {$status == 0} {
            return [list "expected a failure, got a pass at code [dict get $result code]\
                with [format %.2f [dict get $result after_db]] dB"]
        }
        set errorcode [dict get $options -errorcode]
        if {[lrange $errorcode 0 1] ne [list TRIM [dict get $case error]]} {
            lappend problems "expected error TRIM [dict get $case error], got {$errorcode}: $result"
        }
        set figures [lindex $errorcode 2]
    }

    foreach {key tolerance} {vertex 0.001 c2 0 after_db 0.005 before_db 0.005} {
        if {![dict exists $case $key]} {
            continue
        }
        if {![dict exists $figures $key]} {
            lappend problems "no $key reported"
        } elseif {![close_to [dict get $figures $key] [dict get $case $key] $tolerance]} {
            lappend problems "$key [dict get $figures $key], expected [dict get $case $key]"
        }
    }
    if {[dict exists $case code] && [dict get $figures code] != [dict get $case code]} {
        lappend problems "code [dict get $figures code], expected [dict get $case code]\
            (fitted vertex [dict get $figures vertex])"
    }
    if {[dict exists $case measured]} {
        set codes [lsort -integer [dict keys [dict get $figures measured]]]
        if {$codes ne [dict get $case measured]} {
            lappend problems "measured codes $codes, expected [dict get $case measured]\
                (fitted vertex [dict get $figures vertex])"
        }
    }
    return $problems
}

# One test per case file

foreach path [lsort [glob -directory [file join $here cases] *.case]] {
    set name [file rootname [file tail $path]]
    test trim-case-$name "trim case $name" -body {
        set case [read_case $path]
        set status [catch {
            trim::search -measure [list case_power $case] -converted [dict get $case converted] \
                -step_mv [dict get $case step_mv]
        } result options]
        join [check_case $case $status $result $options] \n
    } -result {}
}

# Searches outside the case files

proc recording_measure {case code} {
    lappend ::calls $code
    case_power $case $code
}

test trim-order-1 "spread codes come first, the reset code among them" -setup {
    set ::calls {}
    set case [read_case [file join $here cases known_offset_floor.case]]
} -body {
    trim::search -measure [list recording_measure $case] -converted 2.5e-4
    set ::calls
} -result {8 32 56 20}

test trim-order-2 "a vertex on a spread code is not measured twice" -setup {
    set ::calls {}
    set case [dict create converted 1e-3 step_mv 0.95 table {} rule {null 8.2 floor 0.2}]
} -body {
    set result [trim::search -measure [list recording_measure $case] -converted 1e-3]
    list $::calls [dict get $result code]
} -result {{8 32 56} 8}

test trim-limit-message "the failing figure is in the message" -body {
    set case [read_case [file join $here cases floor_3mv.case]]
    catch {trim::search -measure [list case_power $case] -converted 1e-3} message
    set message
} -match glob -result {*code 20 is 36.44 dB below*limit 40 dB*}

test trim-limit-option "a lower limit passes the 3 mV floor" -body {
    set case [read_case [file join $here cases floor_3mv.case]]
    set result [trim::search -measure [list case_power $case] -converted 1e-3 -limit_db 33]
    format %.3f [dict get $result after_db]
} -result 36.439

test trim-measure-error "a measure command that raises is a failed measurement" -body {
    catch {trim::search -measure [list error "simulation aborted"] -converted 1e-3} message options
    list [lrange [dict get $options -errorcode] 0 1] $message
} -result {{TRIM MEASUREMENT} {measurement at code 8 failed: simulation aborted}}

test trim-usage-1 "the measure command is required" -body {
    catch {trim::search -converted 1e-3} message options
    lrange [dict get $options -errorcode] 0 1
} -result {TRIM USAGE}

test trim-usage-2 "the converted power must be a positive number" -body {
    set results {}
    foreach converted {"" abc 0 -1e-3 nan} {
        catch {trim::search -measure {error never} -converted $converted} message options
        lappend results [lrange [dict get $options -errorcode] 0 1]
    }
    lsort -unique $results
} -result {{TRIM USAGE}}

test trim-usage-3 "unknown option" -body {
    catch {trim::search -measure {error never} -converted 1e-3 -steps 0.95} message options
    list [lrange [dict get $options -errorcode] 0 1] $message
} -match glob -result {{TRIM USAGE} {unknown option -steps*}}

test trim-zero-power "a perfect null is readable and passes" -body {
    set case [dict create converted 1e-3 step_mv 0.95 table {} rule {null 20}]
    set result [trim::search -measure [list case_power $case] -converted 1e-3]
    list [dict get $result code] [dict get $result after_db]
} -result {20 Inf}

cleanupTests
