package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases headroom]
source [file join $here .. bench headroom run.tcl]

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

proc devices {top} {
    set subckts [headroom::read_subckts [list [file join $::cases cells.spice] [file join $::cases $top]]]
    headroom::flatten $subckts dumtanh xdut
}

# Flattening

test headroom-flatten-1 "MOSFETs through two levels, continuations, quoted and spaced parameters" -body {
    devices top.spice
} -result [list \
    {xdut.xa.xpair.xm1 sky130_fd_pr__nfet_01v8_lvt} {xdut.xa.xpair.xm2 sky130_fd_pr__nfet_01v8_lvt} \
    {xdut.xa.xpair.xmt sky130_fd_pr__nfet_01v8} \
    {xdut.xa.xml1 sky130_fd_pr__pfet_01v8_lvt} {xdut.xa.xml2 sky130_fd_pr__pfet_01v8_lvt} \
    {xdut.xa.xsw1 sky130_fd_pr__nfet_01v8} {xdut.xa.xsw2 sky130_fd_pr__nfet_01v8} \
    {xdut.xb.xpair.xm1 sky130_fd_pr__nfet_01v8_lvt} {xdut.xb.xpair.xm2 sky130_fd_pr__nfet_01v8_lvt} \
    {xdut.xb.xpair.xmt sky130_fd_pr__nfet_01v8} \
    {xdut.xb.xml1 sky130_fd_pr__pfet_01v8_lvt} {xdut.xb.xml2 sky130_fd_pr__pfet_01v8_lvt} \
    {xdut.xb.xsw1 sky130_fd_pr__nfet_01v8} {xdut.xb.xsw2 sky130_fd_pr__nfet_01v8}]

test headroom-flatten-4 "a repeated subcircuit keeps its first definition" -body {
    set subckts [headroom::read_subckts [lmap name {cells.spice pair_again.spice top.spice} {file join $cases $name}]]
    lmap device [headroom::flatten $subckts dumtanh xdut] {lindex $device 0}
} -result {xdut.xa.xpair.xm1 xdut.xa.xpair.xm2 xdut.xa.xpair.xmt xdut.xa.xml1 xdut.xa.xml2 xdut.xa.xsw1 xdut.xa.xsw2 xdut.xb.xpair.xm1 xdut.xb.xpair.xm2 xdut.xb.xpair.xmt xdut.xb.xml1 xdut.xb.xml2 xdut.xb.xsw1 xdut.xb.xsw2}

test headroom-flatten-2 "ngspice name of the model card inside a kit MOSFET" -body {
    headroom::ngspice_name xdut.xgm.xm1 sky130_fd_pr__nfet_01v8_lvt
} -result m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt

test headroom-flatten-3 "a missing cell, a missing .ends, a missing file and a missing top fail" -body {
    list [fails {devices top_missing_cell.spice}] [fails {devices top_unterminated.spice}] \
        [fails {devices no_such_file.spice}] \
        [fails {headroom::flatten [headroom::read_subckts [list [file join $cases cells.spice]]] dumtanh xdut}]
} -result {HEADROOM HEADROOM HEADROOM HEADROOM}

# Roles

test headroom-roles-1 "first matching pattern wins, devices without a role are left out" -body {
    set assigned [headroom::assign [devices top.spice] [headroom::read_roles [file join $cases roles.txt]]]
    lmap device $assigned {list [lindex $device 0] [lindex $device 2]}
} -result {{xdut.xa.xpair.xmt tail} {xdut.xb.xpair.xmt tail} {xdut.xa.xpair.xm1 input} {xdut.xa.xpair.xm2 input} {xdut.xb.xpair.xm1 input} {xdut.xb.xpair.xm2 input} {xdut.xb.xml1 load} {xdut.xb.xml2 load} {xdut.xa.xsw1 switch} {xdut.xb.xsw1 switch} {xdut.xa.xsw2 fold} {xdut.xb.xsw2 fold}}

test headroom-roles-2 "unknown role, short line, empty and missing roles files fail" -body {
    lmap name {roles_unknown roles_short roles_empty no_such_roles} {
        fails {headroom::read_roles [file join $cases $name.txt]}
    }
} -result {HEADROOM HEADROOM HEADROOM HEADROOM}

test headroom-roles-4 "a pattern that matches no device fails" -body {
    fails {headroom::assign [devices top.spice] [headroom::read_roles [file join $cases roles_unmatched.txt]]}
} -result HEADROOM

test headroom-roles-3 "the project's roles file reads" -body {
    llength [headroom::read_roles [file join $here .. bench headroom roles.txt]]
} -match regexp -result {^[1-9][0-9]*$}

# Deck

test headroom-deck-1 "switch margin from the overdrive, others from VDS - VDSAT" -body {
    set text [headroom::deck header.spice cells.spice \
        {{xdut.xa.xpair.xmt sky130_fd_pr__nfet_01v8 tail} {xdut.xa.xsw1 sky130_fd_pr__nfet_01v8 switch}}]
    set lines [split $text \n]
    set tail m.xdut.xa.xpair.xmt.msky130_fd_pr__nfet_01v8
    set switch m.xdut.xa.xsw1.msky130_fd_pr__nfet_01v8
    list \
        [expr {".save @$tail\[vds\] @$tail\[vdsat\] @$tail\[id\]" in $lines}] \
        [expr {".save @$switch\[vgs\] @$switch\[vth\] @$switch\[id\]" in $lines}] \
        [expr {"let margin = vecmin(abs(@$tail\[vds\]) - abs(@$tail\[vdsat\]))" in $lines}] \
        [expr {"let margin = vecmin(@$switch\[vgs\] - @$switch\[vth\])" in $lines}] \
        [expr {".dc vd -0.4 0.4 0.02" in $lines}] \
        [expr {"set num_threads=1" in $lines}] \
        [lindex $lines 0]
} -result {1 1 1 1 1 1 {* headroom sweep, quad static, code 32}}

# Results and figures

set assigned {
    {xdut.xa.xpair.xmt m tail} {xdut.xb.xpair.xmt m tail} {xdut.xa.xpair.xm1 m input} {xdut.xa.xpair.xm2 m input}
    {xdut.xb.xml1 m load} {xdut.xa.xsw1 m switch} {xdut.xa.xsw2 m fold} {xdut.xb.xsw2 m fold}
}

test headroom-figures-1 "worst per role and overall, least fold current, in both orders" -body {
    set results [headroom::read_results [file join $cases results.txt] $assigned]
    set expected {headroom_tail_mv 87.5 headroom_input_mv 590 headroom_load_mv 135.2 headroom_fold_mv 598.2
        headroom_switch_mv 456.1 headroom_min_mv 87.5 fold_min_ua 874}
    set checks {}
    foreach order [list $assigned [lreverse $assigned]] {
        set figures [headroom::figures $order $results]
        lappend checks [expr {[dict keys $figures] eq [dict keys $expected]}]
        foreach {name value} $expected {
            lappend checks [near [dict get $figures $name] $value 1e-9]
        }
    }
    lsort -unique $checks
} -result {1 ok}

test headroom-figures-2 "no fold device fails" -body {
    set results [headroom::read_results [file join $cases results.txt] $assigned]
    fails {headroom::figures [lrange $assigned 0 5] $results}
} -result HEADROOM

test headroom-results-1 "NaN, short line, no run marker, a device without figure and a missing file fail" -body {
    lmap name {results_nan results_short results_unmarked results_incomplete no_such_results} {
        fails {headroom::read_results [file join $cases $name.txt] $assigned}
    }
} -result {HEADROOM HEADROOM HEADROOM HEADROOM HEADROOM}

test headroom-results-2 "device table in mV and uA" -body {
    set results [headroom::read_results [file join $cases results.txt] $assigned]
    lrange [split [headroom::device_table [lrange $assigned 5 6] $results] \n] 0 2
} -result [list \
    [format "%-36s %-12s %10s %12s" device role margin_mv current_ua] \
    [format "%-36s %-12s %10s %12s" xdut.xa.xsw1 switch 456.1 0.00] \
    [format "%-36s %-12s %10s %12s" xdut.xa.xsw2 fold 602.1 915.00]]

# Corner table

proc table {folder} {
    set output [file join [temporaryDirectory] headroom_table.rst]
    file delete $output
    set status [catch {
        exec [info nameofexecutable] [file join $::here .. bench headroom table.tcl] $output $folder 2>@1
    } message]
    if {$status} {
        return [list 1 $message]
    }
    set channel [open $output r]
    set text [read $channel]
    close $channel
    file delete $output
    list 0 $text
}

test headroom-table-1 "one row per device, a column per corner, the least fold current last" -body {
    table tests/cases/headroom/table
} -result [list 0 "Generated by bench/headroom/table.tcl from the runs of ``make headroom`` (the headroom bench in
tests/cases/headroom/table/ at tt, slow_cold, slow_hot, fast_cold, fast_hot), on the channel with the drawn doublet and quad extracted and the other blocks
as schematic.

Each figure is the least saturation margin VDS - VDSAT in mV over the differential DC sweep from -400 to +400 mV
with the quad static and code 32. For the switches it is the least overdrive VGS - VTH.

=======================  ======  ===  =========  ========  =========  ========
device                   role    tt   slow_cold  slow_hot  fast_cold  fast_hot
=======================  ======  ===  =========  ========  =========  ========
xdut.xgm.xmt1            tail    37   -23        -48       8          77
xdut.xgm.xmf1            fold    611  662        258       897        458
xdut.xgm.xmf2            fold    612  660        259       898        458
xdut.xquad.xm1           switch  456  268        432       549        667
least fold current (uA)  fold    890  549        1333      564        1300
=======================  ======  ===  =========  ========  =========  ========
"]

test headroom-table-2 "a missing corner and a garbled file fail" -body {
    lassign [table tests/cases/headroom/table_missing] missing_status missing
    lassign [table tests/cases/headroom/table_garbled] garbled_status garbled
    list $missing_status [string match "*slow_cold/headroom.txt*" $missing] \
        $garbled_status [string match "*garbled line*" $garbled]
} -result {1 1 1 1}

cleanupTests
