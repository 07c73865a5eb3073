# Tolerance check: the typical im3 run and one trimmed die rerun at a tighter reltol

set root [file normalize [file join [file dirname [info script]] .. ..]]
set tight 1e-5
set limit_db 0.5
set agree_db 0.01

proc fail {message} {
    puts stderr "reltol: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Last "name = number" line of a log, or nothing
proc figure {path name} {
    set found ""
    foreach {line value} [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" [read_text $path]] {
        set found $value
    }
    if {$found ne "" && ![string is double -strict $found]} {
        fail "$path: $name is not a number: \"$found\""
    }
    return $found
}

# reltol of a deck: ngspice keeps the last value given
proc deck_reltol {path} {
    set found ""
    foreach {line value} [regexp -all -inline -line -nocase {^\s*\.options?\s.*\mreltol\s*=\s*([^\s]+)} [read_text $path]] {
        set found $value
    }
    if {$found eq ""} {
        fail "$path sets no reltol"
    }
    return $found
}

proc ngspice_error {text} {
    if {[regexp -line -nocase {^(error|.*fatal|.*singular matrix|.*timestep too small).*$} $text line]} {
        return $line
    }
    return ""
}

# Children's user and system seconds from the shell's times builtin
proc cpu_seconds {path} {
    set lines [split [string trim [read_text $path]] \n]
    set seconds 0.0
    foreach part [regexp -all -inline {\S+} [lindex $lines end]] {
        if {![regexp {^([0-9]+)m([0-9.]+)s$} $part -> minutes rest]} {
            fail "$path: unreadable time \"$part\""
        }
        set seconds [expr {$seconds + 60 * $minutes + $rest}]
    }
    return $seconds
}

# Start a shell script with its own environment
proc start {script log environment} {
    return [list [open "|[list env -u DUMTANH_RELTOL {*}$environment bash -c $script 2>@1]" r] $log]
}

# Wait for it, keep what it printed, and tell whether it exited cleanly
proc finish {job} {
    lassign $job channel log
    write_text $log [read $channel]
    return [expr {![catch {close $channel}]}]
}

# A bench's point folder: the one asked for, else the first
proc point_folder {bench pattern wanted} {
    global root
    set spec [file join $root build signoff dumtanh.sim.$bench spec $bench]
    set points [lsort -dictionary [glob -nocomplain -types d -directory $spec $pattern]]
    if {$wanted ne ""} {
        set path [file join $spec $wanted]
        if {![file isdirectory $path]} {
            fail "no run $path"
        }
        return $path
    }
    if {[llength $points] == 0} {
        fail "no $pattern run of $bench under $spec; run signoff sim for $bench at tt first"
    }
    return [lindex $points 0]
}

proc relative {path} {
    global root
    set prefix $root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

if {$argc < 1 || $argc > 2} {
    fail "usage: tclsh bench/reltol/run.tcl OUT.rst ?TRIM_POINT?"
}
lassign $argv out trim_wanted
set out [file normalize $out]
cd $root
set work [file join $root build reltol]
file mkdir $work

# signoff's runs at tt
set im3_point [point_folder im3 tt* ""]
set trim_point [point_folder trim tt* $trim_wanted]
set im3_init [file join $root build signoff dumtanh.sim.im3 spice]
set trim_init [file join $root build signoff dumtanh.sim.trim spice]
foreach init [list $im3_init $trim_init] {
    if {![file isfile [file join $init .spiceinit]]} {
        fail "no .spiceinit in $init"
    }
}

set signoff_im3 [figure [file join $im3_point post.log] im3_dbc]
set signoff_after [figure [file join $trim_point command.log] after_db]
if {$signoff_im3 eq ""} {
    fail "[relative $im3_point]/post.log holds no im3_dbc"
}
if {$signoff_after eq ""} {
    fail "[relative $trim_point]/command.log holds no after_db: the die was rejected or the run failed"
}

set base [deck_reltol [file join $im3_point run.sp]]
set trim_decks [glob -nocomplain -directory $trim_point */run.sp]
if {[llength $trim_decks] == 0} {
    fail "no carrier run under [relative $trim_point]"
}
set trim_base [deck_reltol [lindex $trim_decks 0]]
if {$trim_base != $base} {
    fail "the im3 deck runs at reltol $base, the trim decks at $trim_base"
}

# Corner, sample and supply of the trim run, from its header
set header [read_text [file join $trim_point header.spice]]
if {![regexp {^\*\s+(\S+)(?:\s+sample\s+([0-9]+))?} $header -> corner seed]} {
    fail "[relative $trim_point]/header.spice does not name its corner on the first line"
}
if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)} $header -> vdd] || ![regexp -line {^\.temp\s+(\S+)} $header -> temp]} {
    fail "[relative $trim_point]/header.spice gives no vdd or temperature"
}
set process ""
regexp {parameters_fet_(\w+)\.spice} $header -> process

# im3 copies, one per reltol
set jobs {}
foreach reltol [list $base $tight] {
    set copy [file join $work im3_$reltol]
    file delete -force $copy
    file copy $im3_point $copy

    # only the deck and its netlist stay, so no output of signoff's run can pass for the rerun's
    foreach stale [glob -nocomplain -directory $copy *] {
        if {[file tail $stale] ni {run.sp cells.spice} && [file type $stale] ne "link"} {
            file delete -force $stale
        }
    }
    set deck [read_text [file join $copy run.sp]]
    if {$reltol != $base} {
        set count [regsub -all -line -nocase {^(\s*\.options?\s.*\mreltol\s*=\s*)[^\s]+} $deck "\\1$reltol" deck]
        if {$count == 0} {
            fail "no reltol to replace in [relative $copy]/run.sp"
        }
        write_text [file join $copy run.sp] $deck
    }
    set script "cd '$copy' && ngspice -b run.sp > run.log 2>&1; status=\$?; times > cpu.txt; exit \$status"
    lappend jobs im3 $reltol $copy [start $script [file join $copy shell.log] [list SPICE_USERINIT_DIR=$im3_init]]
}

# Wait for a pair of runs started together
proc run_pair {jobs} {
    set results {}
    foreach {kind reltol copy channel} $jobs {
        lappend results $kind $reltol $copy [finish $channel]
    }
    return $results
}

set failures {}
set im3 [dict create]
set cpu [dict create]
foreach {kind reltol copy clean} [run_pair $jobs] {
    set log [file join $copy run.log]
    set error [expr {[file isfile $log] ? [ngspice_error [read_text $log]] : "no run.log"}]
    if {!$clean || $error ne ""} {
        lappend failures "im3 at reltol $reltol: [expr {$error ne {} ? $error : {ngspice exited with an error}}]; see [relative $log]"
        continue
    }
    dict set cpu im3 $reltol [cpu_seconds [file join $copy cpu.txt]]
    set post [file join $copy post.log]
    if {[catch {exec env SIGNOFF_DIR=$copy tclsh [file join $root bench post im3.tcl] >& $post}]} {
        lappend failures "im3 post at reltol $reltol failed; see [relative $post]"
        continue
    }
    set value [figure $post im3_dbc]
    if {$value eq ""} {
        lappend failures "im3 post at reltol $reltol printed no im3_dbc; see [relative $post]"
        continue
    }
    dict set im3 $reltol $value
}

# trim reruns: signoff's header and netlist, the environment it gave the command
set jobs {}
foreach reltol [list $base $tight] {
    set copy [file join $work trim_$reltol]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $trim_point header.spice] [file join $trim_point cells.spice] $copy
    set environment [list SPICE_USERINIT_DIR=$trim_init PDK=sky130A OPENBLAS_NUM_THREADS=1 \
        SIGNOFF_DIR=$copy SIGNOFF_HEADER=[file join $copy header.spice] SIGNOFF_NETLIST=[file join $copy cells.spice] \
        SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=$process SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_SEED=$seed]
    if {$reltol != $base} {
        lappend environment DUMTANH_RELTOL=$reltol
    }
    set script "cd '$root' && tclsh bench/trim/run.tcl > '$copy/command.log' 2>&1; status=\$?; times > '$copy/cpu.txt'; exit \$status"
    lappend jobs trim $reltol $copy [start $script [file join $copy shell.log] $environment]
}

set trim [dict create]
set codes [dict create]
foreach {kind reltol copy clean} [run_pair $jobs] {
    set log [file join $copy command.log]
    if {!$clean} {
        set tail [lindex [split [string trim [read_text $log]] \n] end]
        lappend failures "trim at reltol $reltol failed: $tail; see [relative $log]"
        continue
    }
    dict set cpu trim $reltol [cpu_seconds [file join $copy cpu.txt]]
    set value [figure $log after_db]
    if {$value eq ""} {
        lappend failures "trim at reltol $reltol chose no code (the die was rejected); see [relative $log]"
        continue
    }
    dict set trim $reltol $value
    dict set codes $reltol "code [figure $log code] in [figure $log trim_runs] runs at $reltol"
}

# Table
proc cell {values key} {
    if {[dict exists $values $key]} {
        return [format %.3f [dict get $values $key]]
    }
    return none
}

set rows {}
set unmet {}
foreach {name signoff values} [list im3_dbc $signoff_im3 $im3 after_db $signoff_after $trim] {
    set kind [expr {$name eq "im3_dbc" ? "im3" : "trim"}]
    set difference none
    set met "not known"
    if {[dict exists $values $base] && [dict exists $values $tight]} {
        set delta [expr {[dict get $values $tight] - [dict get $values $base]}]
        set difference [format %+.3f $delta]
        set met [expr {abs($delta) <= $limit_db ? "met" : "not met"}]
        if {$met ne "met"} {
            lappend unmet $name
        }
    }
    if {[dict exists $values $base] && abs([dict get $values $base] - $signoff) > $agree_db} {
        lappend failures "$name rerun at reltol $base gives [dict get $values $base], signoff's run $signoff: the copy is not signoff's run"
    }
    set times [expr {[dict exists $cpu $kind] ? [dict get $cpu $kind] : {}}]
    set ratio none
    if {[dict exists $times $base] && [dict exists $times $tight] && [dict get $times $base] > 0} {
        set ratio [format %.2f [expr {[dict get $times $tight] / [dict get $times $base]}]]
    }
    lappend rows [list $name [format %.3f $signoff] [cell $values $base] [cell $values $tight] $difference $limit_db $met \
        [cell $times $base] [cell $times $tight] $ratio]
}
set heading [list figure "signoff $base" "rerun $base" "rerun $tight" "difference dB" "limit dB" check \
    "CPU s $base" "CPU s $tight" "CPU ratio"]

set widths {}
foreach column $heading {
    lappend widths [string length $column]
}
foreach row $rows {
    set index 0
    foreach column $row {
        lset widths $index [expr {max([lindex $widths $index], [string length $column])}]
        incr index
    }
}
proc table_line {widths columns} {
    set parts {}
    foreach width $widths column $columns {
        lappend parts [format "%-${width}s" $column]
    }
    return [string trimright [join $parts "  "]]
}
set rule {}
foreach width $widths {
    lappend rule [string repeat = $width]
}

set text "Generated by ``tclsh bench/reltol/run.tcl [join $argv]`` from [relative $im3_point] and [relative $trim_point],\n"
append text "rerun in [relative $work] at reltol $base and $tight. All figures are schematic simulation.\n\n"
append text "[table_line $widths $rule]\n[table_line $widths $heading]\n[table_line $widths $rule]\n"
foreach row $rows {
    append text "[table_line $widths $row]\n"
}
append text "[table_line $widths $rule]\n\n"
append text "Differences are rerun $tight minus rerun $base. CPU seconds are user and system time of ngspice, from the shell's\n"
append text "times after each run; im3 is one run of three codes, after_db the whole trim command"
if {[dict size $codes]} {
    append text ", which chose [join [dict values $codes] { and }]"
}
append text ".\n"
puts -nonewline $text

# A failed run leaves the last good table in place
if {[llength $failures]} {
    fail [join $failures "\n"]
}
write_text $out $text
if {[llength $unmet]} {
    puts stderr "reltol: [join $unmet {, }] moved more than $limit_db dB"
}
