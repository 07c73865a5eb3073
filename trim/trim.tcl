# Carrier leakage trim search

namespace eval trim {
    variable spread_codes {8 32 56}
    variable reset_code 32
    variable last_code 63
}

proc trim::fail {kind message {known {}}} {
    return -code error -level 2 -errorcode [list TRIM $kind $known] $message
}

proc trim::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # NaN passes [string is double] but makes expr raise
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc trim::measure_code {command code known} {
    if {[catch {{*}$command $code} power]} {
        fail MEASUREMENT "measurement at code $code failed: $power" $known
    }
    set power [string trim $power]
    if {$power eq ""} {
        fail MEASUREMENT "measurement at code $code is missing" $known
    }
    if {![is_finite $power] || $power < 0} {
        fail MEASUREMENT "measurement at code $code is unreadable: \"$power\"" $known
    }
    return [expr {double($power)}]
}

proc trim::db_below {reference power} {
    if {$power == 0} {
        return Inf
    }
    return [expr {10 * log10($reference / $power)}]
}

proc trim::search {args} {
    variable spread_codes
    variable reset_code
    variable last_code

    # Options
    array set option {-measure "" -converted "" -step_mv 0.95 -level_mv 200 -limit_db 40}
    if {[llength $args] % 2} {
        fail USAGE "options must come in pairs: $args"
    }
    foreach {name value} $args {
        if {![info exists option($name)]} {
            fail USAGE "unknown option $name, expected one of [lsort [array names option]]"
        }
        set option($name) $value
    }
    if {[catch {llength $option(-measure)} words] || $words == 0} {
        fail USAGE "-measure command is required"
    }
    foreach name {-converted -step_mv -level_mv -limit_db} {
        if {![is_finite $option($name)]} {
            fail USAGE "$name must be a finite number: \"$option($name)\""
        }
    }
    foreach name {-converted -step_mv -level_mv} {
        if {$option($name) <= 0} {
            fail USAGE "$name must be positive: $option($name)"
        }
    }
    set command $option(-measure)
    set converted [expr {double($option(-converted))}]

    # Spread codes
    set measured [dict create]
    foreach code $spread_codes {
        dict set measured $code [measure_code $command $code [dict create measured $measured]]
    }
    set result [dict create measured $measured \
        before_db [db_below $converted [dict get $measured $reset_code]]]

    # Exact fit through the three points
    lassign $spread_codes x1 x2 x3
    set y1 [dict get $measured $x1]
    set y2 [dict get $measured $x2]
    set y3 [dict get $measured $x3]
    set slope1 [expr {($y2 - $y1) / double($x2 - $x1)}]
    set slope2 [expr {($y3 - $y2) / double($x3 - $x2)}]
    set A [expr {($slope2 - $slope1) / double($x3 - $x1)}]
    set B [expr {$slope1 - $A * ($x1 + $x2)}]
    set C [expr {$y1 - $A * $x1 * $x1 - $B * $x1}]
    if {$A <= 0} {
        fail FIT "fitted power opens downward or is flat (A = $A):\
            the code does not reach the leakage" $result
    }
    set b [expr {sqrt($A)}]
    set a [expr {$B / (2 * $b)}]
    set c2 [expr {$C - $a * $a}]

    # Noise can push the fitted floor below zero
    if {$c2 < 0} {
        set c2 0.0
    }
    set vertex [expr {-$B / (2 * $A)}]
    dict set result a $a
    dict set result b $b
    dict set result c2 $c2
    dict set result vertex $vertex

    # Plausibility of the fit
    if {$vertex < -0.5 || $vertex > $last_code + 0.5} {
        fail RANGE "null at code [format %.2f $vertex] lies outside the DAC range 0 .. $last_code" $result
    }
    set expected [expr {sqrt($converted) * $option(-step_mv) / $option(-level_mv)}]
    set ratio [expr {$b / $expected}]
    dict set result step_ratio $ratio
    if {abs($ratio - 1) > 0.5} {
        fail STEP "fitted DAC step is [format %.2f $ratio] times the expected one" $result
    }

    # Verify the vertex code
    set best [lindex $spread_codes 0]
    foreach code $spread_codes {
        if {[dict get $measured $code] < [dict get $measured $best]} {
            set best $code
        }
    }
    set code [expr {min($last_code, max(0, round($vertex)))}]
    if {![dict exists $measured $code]} {
        dict set measured $code [measure_code $command $code $result]
        dict set result measured $measured
    }

    # Rounding can land on the worse side of the null
    if {[dict get $measured $code] > [dict get $measured $best]} {
        foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
            if {$neighbour >= 0 && $neighbour <= $last_code && ![dict exists $measured $neighbour]} {
                dict set measured $neighbour [measure_code $command $neighbour $result]
            }
        }
        foreach candidate [lsort -integer [dict keys $measured]] {
            if {[dict get $measured $candidate] < [dict get $measured $code]} {
                set code $candidate
            }
        }
    }
    set power [dict get $measured $code]
    dict set result measured $measured
    dict set result code $code
    dict set result power $power
    dict set result after_db [db_below $converted $power]

    # Pass mark
    if {[dict get $result after_db] < $option(-limit_db)} {
        fail LIMIT [format "carrier leakage at code %d is %.2f dB below the converted level, limit %g dB" \
            $code [dict get $result after_db] $option(-limit_db)] $result
    }
    return $result
}
