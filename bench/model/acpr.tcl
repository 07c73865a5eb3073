# Prints the model's ACPR and its spectrum in 1 MHz bands from a model bench run folder
# usage: tclsh bench/model/acpr.tcl RUN_FOLDER
source [file join [file dirname [info script]] .. .. model fit.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh bench/model/acpr.tcl RUN_FOLDER"
    exit 1
}
set path [file join [lindex $argv 0] acpr_spectrum.txt]
if {![file isfile $path]} {
    puts stderr "acpr: no spectrum $path"
    exit 1
}
set channel [open $path]
set freqs {}
set amplitudes {}
foreach line [split [string trim [read $channel]] \n] {
    if {[string match #* $line]} continue
    if {[llength $line] != 2} {
        puts stderr "acpr: unreadable line in $path: $line"
        exit 1
    }
    lappend freqs [lindex $line 0]
    lappend amplitudes [lindex $line 1]
}
close $channel
if {[catch {fit::acpr_dbc $freqs $amplitudes 5e6 15e6} acpr]} {
    puts stderr "acpr: $acpr"
    exit 1
}

# band powers against the channel's, carrier bin left out
set total 0.0
set bands [dict create]
foreach f $freqs a $amplitudes {
    if {abs($f) < 1 || $f >= 15e6} continue
    set band [expr {int(floor($f / 1e6))}]
    if {![dict exists $bands $band]} {
        dict set bands $band 0.0
    }
    dict set bands $band [expr {[dict get $bands $band] + $a * $a}]
    if {abs($f) <= 5e6} {
        set total [expr {$total + $a * $a}]
    }
}
puts "model spectrum around the carrier, 16-QAM multisine at 283 mV peak (power in each 1 MHz band against the channel's)"
puts [format "%-16s %s" "offset MHz" "dBc"]
foreach band [lsort -integer [dict keys $bands]] {
    set power [dict get $bands $band]
    set level [expr {$power > 0 ? [format %.1f [expr {10 * log10($power / $total)}]] : "-inf"}]
    puts [format "%-16s %s" "[expr {$band}] to [expr {$band + 1}]" $level]
}
puts [format "acpr_dbc = %.3f" $acpr]
