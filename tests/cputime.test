package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench cputime.tcl]

proc cputime {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    list $status $output
}

# Table rows without the header, as lists
proc rows {output} {
    lmap line [lrange [split $output \n] 1 end] {regexp -all -inline {\S+} $line}
}

# The logs are kept as run.log.txt, since the repository ignores *.log
proc log_tree {from to} {
    file delete -force $to
    file copy $from $to
    log_tree_rename $to
}

proc log_tree_rename {folder} {
    foreach path [glob -nocomplain -types f -directory $folder run.log.txt] {
        file rename $path [file join $folder run.log]
    }
    foreach child [glob -nocomplain -types d -directory $folder *] {
        log_tree_rename $child
    }
}

test cputime-1 "CPU time where present, elapsed time otherwise, command runs summed, untimed logs counted apart" -body {
    set tree [file join [temporaryDirectory] cputime_tree]
    log_tree [file join $here cases cputime] $tree
    lassign [cputime $tree] status output
    file delete -force $tree
    list $status [rows $output]
} -result {0 {{gain 3 2 1 3.500 0 elapsed} {im3 2 2 0 10.000 0 mixed} {trim 1 2 0 19.750 0 cpu} {total 6 6 1 33.250 0 mixed} {note: 1 run.log without a time line, not counted in seconds}}}

test cputime-2 "a folder without run.log fails" -body {
    lassign [cputime [file join $here cases cputime_empty]] status output
    list $status [string match "*no run.log*" $output]
} -result {1 1}

test cputime-3 "a missing folder fails" -body {
    lassign [cputime [file join $here cases no_such_folder]] status output
    list $status [string match "*no folder*" $output]
} -result {1 1}

# Time points

test cputime-4 "transient rows counted, every transient analysis of a log, the others' rows not" -body {
    set tree [file join [temporaryDirectory] cputime_points_tree]
    log_tree [file join $here cases cputime_points] $tree
    lassign [cputime $tree] status output
    file delete -force $tree
    list $status [rows $output]
} -result {0 {{gain 2 2 0 212.400 84805 elapsed} {noise 1 1 0 2.500 0 elapsed} {trim 1 2 0 63.000 21000 cpu} {total 4 5 0 277.900 105805 mixed} {note: 1 run.log with more than one transient analysis, all counted in tran_points}}}

test cputime-5 "a garbled row count fails" -body {
    set tree [file join [temporaryDirectory] cputime_garbled_tree]
    log_tree [file join $here cases cputime_garbled] $tree
    lassign [cputime $tree] status output
    file delete -force $tree
    list $status [string match "*unreadable row count \"42x05\"*" $output]
} -result {1 1}

test cputime-6 "a transient analysis without its row count fails" -body {
    set tree [file join [temporaryDirectory] cputime_missing_tree]
    log_tree [file join $here cases cputime_missing] $tree
    lassign [cputime $tree] status output
    file delete -force $tree
    list $status [string match "*transient analysis without its row count*" $output]
} -result {1 1}

cleanupTests
