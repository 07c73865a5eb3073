# Simulation time and transient time points per bench of a signoff run

source [file join [file dirname [info script]] lib measure.tcl]

proc fail {message} {
    puts stderr "cputime: $message"
    exit 1
}

# Every run.log at or below a folder
proc run_logs {folder} {
    set logs {}
    set log [file join $folder run.log]
    if {[file isfile $log]} {
        lappend logs $log
    }
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        lappend logs {*}[run_logs $child]
    }
    return $logs
}

# Seconds of one ngspice log and their kind, or nothing for a log without a time line
proc log_seconds {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Both lines count from the start of the process, so the last of each is its total
    set number {([0-9.]+(?:[eE][-+]?[0-9]+)?)}
    foreach {kind pattern} [list cpu "Total CPU time \\(seconds\\) = $number" \
                                elapsed "Total elapsed time \\(seconds\\) = $number"] {
        set found [regexp -all -inline -line $pattern $text]
        if {[llength $found]} {
            set seconds [lindex $found end]
            if {![string is double -strict $seconds]} {
                fail "$path: unreadable time \"$seconds\""
            }
            return [list $kind $seconds]
        }
    }
    return {}
}

# Transient time points of one ngspice log and its number of transient analyses
proc log_points {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {measure::transient_points $text} result]} {
        fail "$path: $result"
    }
    return $result
}

if {$argc != 1} {
    fail "usage: tclsh bench/cputime.tcl FOLDER"
}
set folder [lindex $argv 0]
if {![file isdirectory $folder]} {
    fail "no folder $folder"
}

# Per bench: points, timed runs, logs without a time line, seconds, transient time points and the kinds of time found
set benches [lsort [glob -nocomplain -types d -directory [file join $folder spec] *]]
set rows {}
set logs_seen 0
set reruns 0
foreach bench $benches {
    set points 0
    set runs 0
    set untimed 0
    set seconds 0.0
    set time_points 0
    set kinds {}
    foreach point [lsort [glob -nocomplain -types d -directory $bench *]] {
        incr points
        foreach log [run_logs $point] {
            incr logs_seen
            lassign [log_points $log] count analyses
            incr time_points $count
            if {$analyses > 1} {
                incr reruns
            }
            set found [log_seconds $log]
            if {[llength $found] == 0} {
                incr untimed
                continue
            }
            lassign $found kind time
            incr runs
            set seconds [expr {$seconds + $time}]
            if {$kind ni $kinds} {
                lappend kinds $kind
            }
        }
    }
    if {$points == 0} {
        continue
    }
    switch [llength $kinds] {
        0 { set source none }
        1 { set source [lindex $kinds 0] }
        default { set source mixed }
    }
    lappend rows [list [file tail $bench] $points $runs $untimed $seconds $time_points $source]
}
if {$logs_seen == 0} {
    fail "no run.log under [file join $folder spec]"
}

# Table
set format "%-14s %7s %6s %8s %10s %12s  %s"
puts [format $format bench points runs untimed seconds tran_points time]
set total_points 0
set total_runs 0
set total_untimed 0
set total_seconds 0.0
set total_time_points 0
set total_kinds {}
foreach row $rows {
    lassign $row name points runs untimed seconds time_points source
    puts [format $format $name $points $runs $untimed [format %.3f $seconds] $time_points $source]
    incr total_points $points
    incr total_runs $runs
    incr total_untimed $untimed
    set total_seconds [expr {$total_seconds + $seconds}]
    incr total_time_points $time_points
    if {$source ne "none" && $source ni $total_kinds} {
        lappend total_kinds $source
    }
}
switch [llength $total_kinds] {
    0 { set total_source none }
    1 { set total_source [lindex $total_kinds 0] }
    default { set total_source mixed }
}
puts [format $format total $total_points $total_runs $total_untimed [format %.3f $total_seconds] $total_time_points $total_source]

# A deck whose .control starts the run prints no time unless it calls rusage
if {$total_untimed} {
    puts "note: $total_untimed run.log without a time line, not counted in seconds"
}

# In batch mode ngspice simulates a deck again after a .control section that runs it and does not quit
if {$reruns} {
    puts "note: $reruns run.log with more than one transient analysis, all counted in tran_points"
}
