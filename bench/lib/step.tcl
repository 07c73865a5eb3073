# Damping of the ringing that follows a step

namespace eval step {
    variable pi [expr {acos(-1.0)}]
}

proc step::fail {message} {
    return -code error -level 2 -errorcode [list STEP $message] $message
}

proc step::numbers {values what} {
    if {[catch {llength $values} count]} {
        fail "$what is not a list"
    }
    set result {}
    foreach value $values {
        # NaN passes [string is double] but makes expr raise
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            fail "a value of $what is not a finite number: \"$value\""
        }
        lappend result [expr {double($value)}]
    }
    return $result
}

# Extrema after `start` as {time value} pairs, each refined by a parabola through its three samples
proc step::extrema {times values start} {
    set times [numbers $times times]
    set values [numbers $values values]
    set start [lindex [numbers [list $start] "start time"] 0]
    if {[llength $times] != [llength $values]} {
        fail "times and values have unequal lengths ([llength $times] and [llength $values])"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            fail "times not strictly increasing at $time"
        }
        set previous $time
    }

    set first [llength $times]
    for {set k 0} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] >= $start} {
            set first $k
            break
        }
    }
    if {[llength $times] - $first < 8} {
        fail "record too short: [expr {[llength $times] - $first}] samples after $start"
    }

    set result {}
    set slope 0
    for {set k [expr {$first + 1}]} {$k < [llength $times]} {incr k} {
        set change [expr {[lindex $values $k] - [lindex $values [expr {$k - 1}]]}]
        if {$change == 0} {
            continue
        }
        set sign [expr {$change > 0 ? 1 : -1}]
        if {$slope != 0 && $sign != $slope} {
            # sample k-1 is the extremum; a parabola through k-2, k-1, k places it
            set index [expr {$k - 1}]
            set t1 [lindex $times $index]
            set v1 [lindex $values $index]
            if {$index - 1 >= $first} {
                set t0 [lindex $times [expr {$index - 1}]]
                set v0 [lindex $values [expr {$index - 1}]]
                set t2 [lindex $times $k]
                set v2 [lindex $values $k]
                set d0 [expr {($v1 - $v0) / ($t1 - $t0)}]
                set d1 [expr {($v2 - $v1) / ($t2 - $t1)}]
                set curvature [expr {($d1 - $d0) / (($t2 - $t0) / 2.0)}]
                if {$curvature != 0} {
                    set peak [expr {($t0 + $t1) / 2.0 - $d0 / $curvature}]
                    if {$peak > $t0 && $peak < $t2} {
                        set value [expr {$v0 + $d0 * ($peak - $t0) + $curvature / 2.0 * ($peak - $t0) * ($peak - $t1)}]
                        set t1 $peak
                        set v1 $value
                    }
                }
            }
            lappend result [list $t1 $v1]
        }
        set slope $sign
    }
    return $result
}

# Second-order loop phase margin (degrees) for closed-loop damping zeta; negative zeta mirrors it
proc step::margin_of_damping {zeta} {
    variable pi
    set zeta [lindex [numbers [list $zeta] damping] 0]
    set size [expr {abs($zeta)}]
    set margin [expr {atan2(2 * $size, sqrt(sqrt(1 + 4 * $size ** 4) - 2 * $size ** 2)) * 180 / $pi}]
    return [expr {$zeta < 0 ? -$margin : $margin}]
}

# Damping of the ringing after `start`: a dict of decay (ratio of swings one cycle apart), damping,
# margin_deg (of a second-order loop with that damping), frequency and the number of swings used.
# Swings are differences of successive extrema, so an offset or the final value does not enter.
# Swings below `floor` times the first are left out.
proc step::ringing {times values start {floor 0.005}} {
    variable pi
    set floor [lindex [numbers [list $floor] floor] 0]
    if {$floor <= 0 || $floor >= 1} {
        fail "floor must lie between 0 and 1: $floor"
    }
    set peaks [extrema $times $values $start]

    set swings {}
    set instants {}
    for {set k 1} {$k < [llength $peaks]} {incr k} {
        lassign [lindex $peaks [expr {$k - 1}]] t0 v0
        lassign [lindex $peaks $k] t1 v1
        lappend swings [expr {abs($v1 - $v0)}]
        lappend instants $t0
    }
    set used 0
    if {[llength $swings] > 0} {
        set largest [lindex $swings 0]
        foreach swing $swings {
            if {$largest <= 0 || $swing < $floor * $largest} {
                break
            }
            incr used
        }
    }
    if {$used < 2} {
        fail "no ringing: [expr {[llength $peaks]}] extrema, $used swing(s) above [expr {$floor * 100}]% of the first"
    }
    set swings [lrange $swings 0 [expr {$used - 1}]]

    # least-squares slope of log swing against half cycles
    set sum_k 0.0
    set sum_y 0.0
    set sum_kk 0.0
    set sum_ky 0.0
    set k 0
    foreach swing $swings {
        set y [expr {log($swing)}]
        set sum_k [expr {$sum_k + $k}]
        set sum_y [expr {$sum_y + $y}]
        set sum_kk [expr {$sum_kk + $k * $k}]
        set sum_ky [expr {$sum_ky + $k * $y}]
        incr k
    }
    set slope [expr {($used * $sum_ky - $sum_k * $sum_y) / ($used * $sum_kk - $sum_k * $sum_k)}]
    set decrement [expr {-2 * $slope}]
    set zeta [expr {$decrement / sqrt(4 * $pi * $pi + $decrement * $decrement)}]

    # half period from the extrema that bound the swings used
    set span [expr {[lindex $peaks $used 0] - [lindex $peaks 0 0]}]
    set frequency [expr {$used / (2.0 * $span)}]

    return [dict create decay [expr {exp($decrement)}] damping $zeta \
        margin_deg [margin_of_damping $zeta] frequency $frequency swings $used]
}
