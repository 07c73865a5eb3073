# Tolerance checks: the typical im3 run and one trimmed die rerun at a tighter reltol, or with --step
# the trim's tt die without mismatch and the typical gain run at maximum time steps of 1, 2, 4 and 8 ps

set root [file normalize [file join [file dirname [info script]] .. ..]]
set tight 1e-5
set limit_db 0.5
set agree_db 0.01
set steps {1e-12 2e-12 4e-12 8e-12}
set step_limit_db 0.3
set width 2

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

# One generated section of a document, between its markers; the rest of the document stays
proc write_section {path name text} {
    set begin ".. generated $name begin"
    set end ".. generated $name end"
    set block "$begin\n\n$text\n$end\n"
    set old ""
    if {[file isfile $path]} {
        set old [read_text $path]
    }
    set first [string first $begin $old]
    set last [string first $end $old]
    if {$first >= 0 && $last > $first} {
        set new [string replace $old $first [expr {$last + [string length $end] - 1}] [string trimright $block \n]]
    } elseif {$first < 0 && $last < 0} {
        set new "[string trimright $old \n]\n\n$block"
    } else {
        fail "$path holds only one of the markers of $name"
    }
    write_text $path $new
}

# Table in reStructuredText, columns as wide as their longest cell
proc rst_table {heading rows} {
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
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set lines [list [table_line $widths $rule] [table_line $widths $heading] [table_line $widths $rule]]
    foreach row $rows {
        lappend lines [table_line $widths $row]
    }
    lappend lines [table_line $widths $rule]
    return [join $lines \n]
}

proc table_line {widths columns} {
    set parts {}
    foreach width $widths column $columns {
        lappend parts [format "%-${width}s" $column]
    }
    return [string trimright [join $parts "  "]]
}

# Run jobs, each {key script log environment}, at most width at once; returns key and clean exit for each
proc run_queue {jobs width} {
    set pending $jobs
    set running 0
    set results {}
    while {[llength $pending] || $running} {
        while {$running < $width && [llength $pending]} {
            set pending [lassign $pending job]
            lassign $job key script log environment
            set channel [open "|[list env -u DUMTANH_RELTOL -u DUMTANH_TMAX {*}$environment bash -c $script 2>@1]" r]
            fconfigure $channel -blocking 0
            set ::job_output($channel) ""
            fileevent $channel readable [list job_readable $key $channel $log]
            incr running
        }
        vwait ::job_done
        lassign $::job_done key clean
        lappend results $key $clean
        incr running -1
    }
    return $results
}

proc job_readable {key channel log} {
    append ::job_output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set clean [expr {![catch {close $channel}]}]
    write_text $log $::job_output($channel)
    unset ::job_output($channel)
    set ::job_done [list $key $clean]
}

# Transient time points of every run.log at or below a folder
proc folder_points {folder} {
    global root
    source [file join $root bench lib measure.tcl]
    set points 0
    foreach log [glob -nocomplain -directory $folder run.log */run.log] {
        if {[catch {measure::transient_points [read_text $log]} result]} {
            fail "$log: $result"
        }
        incr points [lindex $result 0]
    }
    return $points
}

# The maximum step of a deck, in seconds
proc deck_tmax {path} {
    set found ""
    foreach {line value} [regexp -all -inline -line {^\s*\.param\s+tmax\s*=\s*(\S+)\s*$} [read_text $path]] {
        set found $value
    }
    if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)(p?)$} $found -> number unit]} {
        fail "$path sets no maximum step (.param tmax) in seconds or ps: \"$found\""
    }
    return [expr {$unit eq "p" ? $number * 1e-12 : double($number)}]
}

proc picoseconds {seconds} {
    return [format %g [expr {$seconds * 1e12}]]
}

# Maximum time step comparison
proc step_main {out} {
    global root steps step_limit_db agree_db width argv
    set work [file join $root build reltol]
    file mkdir $work

    # the state of the sources when the runs start
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [string trim [exec git -C $root status --porcelain --untracked-files=no]]
    set state [expr {$dirty eq "" ? "commit $commit" : "commit $commit with uncommitted changes"}]

    # signoff's typical gain run and the trim's die without mismatch
    set gain_point [point_folder gain tt ""]
    set trim_point [point_folder trim tt ""]
    set gain_init [file join $root build signoff dumtanh.sim.gain spice]
    set trim_init [file join $root build signoff dumtanh.sim.trim spice]
    foreach init [list $gain_init $trim_init] {
        if {![file isfile [file join $init .spiceinit]]} {
            fail "no .spiceinit in $init"
        }
    }
    set header [read_text [file join $trim_point header.spice]]
    if {![regexp {^\*\s+(\S+)(\s+sample\s+[0-9]+)?} $header -> corner sample] || $sample ne ""} {
        fail "[relative $trim_point] is not the die without mismatch; run signoff sim for trim with --samples 0"
    }
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)} $header -> vdd] || ![regexp -line {^\.temp\s+(\S+)} $header -> temp]} {
        fail "[relative $trim_point]/header.spice gives no vdd or temperature"
    }
    set process ""
    regexp {parameters_fet_(\w+)\.spice} $header -> process
    set gain_deck [read_text [file join $gain_point run.sp]]
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)} $gain_deck -> gain_vdd]} {
        fail "[relative $gain_point]/run.sp gives no vdd"
    }
    set deck_step [deck_tmax [file join $gain_point run.sp]]

    # signoff's figures, at the deck's own step
    set signoff [dict create]
    dict set signoff conv_db [figure [file join $gain_point post.log] conv_db]
    foreach name {converted_dbm after_db held_db code} {
        dict set signoff $name [figure [file join $trim_point command.log] $name]
    }
    dict for {name value} $signoff {
        if {$value eq ""} {
            fail "signoff's runs hold no $name; see [relative $gain_point] and [relative $trim_point]"
        }
    }

    set jobs {}
    foreach step $steps {
        set ps [picoseconds $step]

        # the trim die with signoff's header, netlist and environment, and the step overridden
        set copy [file join $work trim_step_${ps}ps]
        file delete -force $copy
        file mkdir $copy
        file copy [file join $trim_point header.spice] [file join $trim_point cells.spice] $copy
        set environment [list SPICE_USERINIT_DIR=$trim_init PDK=sky130A OPENBLAS_NUM_THREADS=1 \
            SIGNOFF_DIR=$copy SIGNOFF_HEADER=[file join $copy header.spice] SIGNOFF_NETLIST=[file join $copy cells.spice] \
            SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=$process SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_SEED= \
            DUMTANH_TMAX=$step]
        set script "cd '$root' && tclsh bench/trim/run.tcl > '$copy/command.log' 2>&1; status=\$?; times > '$copy/cpu.txt'; exit \$status"
        lappend jobs [list [list trim $step] $script [file join $copy shell.log] $environment]

        # the gain deck as signoff wrote it, with its step replaced
        set copy [file join $work gain_step_${ps}ps]
        file delete -force $copy
        file mkdir $copy
        file copy [file join $gain_point cells.spice] $copy
        set count [regsub -all -line {^(\s*\.param\s+tmax\s*=\s*)\S+\s*$} $gain_deck "\\1$step" deck]
        if {$count != 1} {
            fail "[relative $gain_point]/run.sp sets tmax $count times, not once"
        }
        write_text [file join $copy run.sp] $deck
        set script "cd '$copy' && ngspice -b run.sp > run.log 2>&1; status=\$?; times > cpu.txt; exit \$status"
        lappend jobs [list [list gain $step] $script [file join $copy shell.log] [list SPICE_USERINIT_DIR=$gain_init]]
    }

    # the 1 ps trim, the longest run, first
    set order [lsort -index 0 -command by_cost $jobs]

    set failures {}
    set results [dict create]
    foreach {key clean} [run_queue $order $width] {
        lassign $key kind step
        set ps [picoseconds $step]
        set copy [file join $work ${kind}_step_${ps}ps]
        if {$kind eq "gain"} {
            set log [file join $copy run.log]
            set error [expr {[file isfile $log] ? [ngspice_error [read_text $log]] : "no run.log"}]
            if {!$clean || $error ne ""} {
                lappend failures "gain at $ps ps: [expr {$error ne {} ? $error : {ngspice exited with an error}}]; see [relative $log]"
                continue
            }
            set post [file join $copy post.log]
            if {[catch {exec env SIGNOFF_DIR=$copy SIGNOFF_VDD=$gain_vdd tclsh [file join $root bench post gain.tcl] >& $post}]} {
                lappend failures "gain post at $ps ps failed; see [relative $post]"
                continue
            }
            set names {conv_db}
            set log $post
        } else {
            set log [file join $copy command.log]
            if {!$clean} {
                set tail [lindex [split [string trim [read_text $log]] \n] end]
                lappend failures "trim at $ps ps failed: $tail; see [relative $log]"
                continue
            }
            set names {converted_dbm after_db held_db code trim_runs raw_offset_mv dac_step_mv}
        }
        foreach name $names {
            set value [figure $log $name]
            if {$value eq ""} {
                lappend failures "$kind at $ps ps printed no $name; see [relative $log]"
                continue
            }
            dict set results $step $name $value
        }
        dict set results $step ${kind}_cpu [cpu_seconds [file join $copy cpu.txt]]
        dict set results $step ${kind}_points [folder_points $copy]
    }

    # the rerun at the deck's own step is signoff's run again
    if {[dict exists $results $deck_step]} {
        dict for {name value} $signoff {
            if {[dict exists $results $deck_step $name] && abs([dict get $results $deck_step $name] - $value) > $agree_db} {
                lappend failures "$name rerun at [picoseconds $deck_step] ps gives [dict get $results $deck_step $name], signoff's run $value: the copy is not signoff's run"
            }
        }
    }

    # moves against the shortest step; a step is kept when every figure moves less than the limit
    set reference [lindex [lsort -real $steps] 0]
    set figures {converted_dbm after_db held_db conv_db}
    set rows {}
    set kept ""
    set codes {}
    foreach step [lsort -real $steps] {
        set row [list [picoseconds $step]]
        foreach name {converted_dbm after_db held_db code trim_runs trim_points trim_cpu conv_db gain_points gain_cpu} {
            lappend row [shown $results $step $name $figures]
        }
        set move none
        set check "not known"
        set complete 1
        foreach name $figures {
            if {![dict exists $results $step $name] || ![dict exists $results $reference $name]} {
                set complete 0
            }
        }
        if {$complete} {
            set largest 0.0
            foreach name $figures {
                set largest [expr {max($largest, abs([dict get $results $step $name] - [dict get $results $reference $name]))}]
            }
            set move [format %.3f $largest]
            set check [expr {$largest < $step_limit_db ? "kept" : "not kept"}]
            if {[dict exists $results $step code] && [dict exists $results $reference code]
                    && [dict get $results $step code] != [dict get $results $reference code]} {
                lappend codes "[dict get $results $step code] at [picoseconds $step] ps"
            }
            if {$check eq "kept"} {
                set kept $step
            }
        }
        lappend row $move $check
        lappend rows $row
    }
    set heading [list "step ps" converted_dbm after_db held_db code "trim runs" "trim points" "trim CPU s" \
        conv_db "gain points" "gain CPU s" "largest move dB" check]

    set text "Generated by ``make timestep`` (``tclsh bench/reltol/run.tcl [join $argv]``) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]\n"
    append text "from [relative $gain_point] and [relative $trim_point] ($state), rerun in\n"
    append text "build/reltol/gain_step_* and build/reltol/trim_step_* with the maximum time step overridden. All figures are\n"
    append text "schematic simulation, at tt, 1.8 V and 27 C, on the trim's die without mismatch.\n\n"
    append text "[rst_table $heading $rows]\n\n"
    append text "converted_dbm is the trim's converted 200 mV level at code 32, after_db and held_db its carrier leakage after\n"
    append text "trim and with the code held at the supply and temperature extremes, conv_db the gain bench's conversion gain.\n"
    append text "The largest move is the largest of the four against the [picoseconds $reference] ps run; a step is kept when it is\n"
    append text "under $step_limit_db dB. Time points are the transient rows of every ngspice run,\n"
    append text "CPU seconds the user and system time of ngspice from the shell's times. The deck's own step is\n"
    append text "[picoseconds $deck_step] ps; the longest step kept is "
    append text [expr {$kept eq "" ? "none" : "[picoseconds $kept] ps"}].\n
    if {[llength $codes]} {
        set null [expr {32 + [dict get $results $reference raw_offset_mv] / [dict get $results $reference dac_step_mv]}]
        append text "The trim chose code [dict get $results $reference code] at [picoseconds $reference] ps and [join $codes {, }];\n"
        append text "the fitted null lies at code [format %.2f $null] at [picoseconds $reference] ps"
        if {abs($null - floor($null) - 0.5) < 0.1} {
            append text ", near a half code, where a small move changes the rounding"
        }
        append text ".\n"
    }
    puts -nonewline $text

    # A failed run leaves the last good table in place
    if {[llength $failures]} {
        fail [join $failures "\n"]
    }
    write_section $out timestep $text
}

# A figure of a step as the table shows it
proc shown {results step name figures} {
    if {![dict exists $results $step $name]} {
        return none
    }
    set value [dict get $results $step $name]
    if {$name in $figures} {
        return [format %.3f $value]
    }
    if {[string match *_cpu $name]} {
        return [format %.1f $value]
    }
    return $value
}

# Trim runs before gain runs, shorter steps first within a kind
proc by_cost {a b} {
    lassign $a kind_a step_a
    lassign $b kind_b step_b
    if {$kind_a ne $kind_b} {
        return [expr {$kind_a eq "trim" ? -1 : 1}]
    }
    return [expr {$step_a < $step_b ? -1 : ($step_a > $step_b ? 1 : 0)}]
}

if {[lindex $argv 0] eq "--step"} {
    if {$argc < 2 || $argc > 3} {
        fail "usage: tclsh bench/reltol/run.tcl --step OUT.rst ?RUNS_AT_ONCE?"
    }
    if {$argc == 3} {
        set width [lindex $argv 2]
        if {$width ni {1 2}} {
            fail "runs at once must be 1 or 2: \"$width\""
        }
    }
    cd $root
    step_main [file normalize [lindex $argv 1]]
    exit 0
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

set text "Generated by ``tclsh bench/reltol/run.tcl [join $argv]`` from [relative $im3_point] and [relative $trim_point],\n"
append text "rerun in [relative $work] at reltol $base and $tight. All figures are schematic simulation.\n\n"
append text "[rst_table $heading $rows]\n\n"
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
write_section $out reltol $text
if {[llength $unmet]} {
    puts stderr "reltol: [join $unmet {, }] moved more than $limit_db dB"
}
