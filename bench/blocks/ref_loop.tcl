# Operating points of the reference core: both core PMOS gates forced, the amplifier's input read
# usage: tclsh bench/blocks/ref_loop.tcl LIB VDD TEMP   (LIB: a section of the kit's sky130.lib.spice, e.g. ss)
if {$argc != 3} {
    puts stderr "usage: tclsh bench/blocks/ref_loop.tcl LIB VDD TEMP"
    exit 1
}
lassign $argv lib vdd temp
set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build blocks ref_loop_${lib}_${vdd}_$temp]
file mkdir $work

# copy of the bias cell with MZA's and MZB's gates on a port of their own
set channel [open [file join $root build xschem bias.spice]]
set text [read $channel]
close $channel
set broken [string map {".subckt bias VCMF VCMQ IBF1 IBF2 IBGM IBCM IBDAC VDD VSS" ".subckt bias_broken VCMF VCMQ IBF1 IBF2 IBGM IBCM IBDAC VDD VSS ZPF" "XMZA ZGA ZPB VDD VDD" "XMZA ZGA ZPF VDD VDD" "XMZB ZB ZPB VDD VDD" "XMZB ZB ZPF VDD VDD"} $text]
if {$broken eq $text || [regexp -all {ZPF VDD VDD} $broken] != 2} {
    puts stderr "ref_loop: bias.spice no longer has the expected MZA and MZB lines"
    exit 1
}
set channel [open [file join $work bias_broken.spice] w]
puts $channel $broken
close $channel

set deck [list "* reference core operating points" \
    ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $lib" \
    ".include bias_broken.spice" ".temp $temp" \
    "vdd vdd 0 $vdd" \
    "xb vcmf vcmq ibf1 ibf2 ibgm ibcm ibdac vdd 0 zpf bias_broken" \
    "vg ibgm 0 0.7" "vd ibdac 0 0.7" "vc ibcm 0 0.7" "vf1 ibf1 0 0.7" "vf2 ibf2 0 0.7" \
    "vbrk zpf 0 $vdd" \
    ".save @m.xb.xmza.msky130_fd_pr__pfet_01v8_lvt\[id\] xb.za xb.zb" \
    ".control" "set num_threads=1" \
    "dc vbrk [expr {$vdd - 0.2}] [expr {$vdd - 1.0}] -0.002" \
    "let forced = abs(@m.xb.xmza.msky130_fd_pr__pfet_01v8_lvt\[id\])" \
    "let sense = v(xb.zb) - v(xb.za)" \
    "wrdata loop.dat forced sense" ".endc" ".end"]
set channel [open [file join $work run.sp] w]
puts $channel [join $deck \n]
close $channel
if {[catch {exec sh -c "cd '$work' && ngspice -b run.sp > run.log 2>&1"} message]} {
    puts stderr "ref_loop: ngspice failed: $message"
    exit 1
}

# the amplifier's input (ZB - ZA) at decades of forced current, and where it changes sign:
# below the operating point ZA stands higher and the amplifier pulls the gates down, above it ZB does
set points {}
set channel [open [file join $work loop.dat]]
foreach line [split [string trim [read $channel]] \n] {
    lassign $line - forced - sense
    if {![string is double -strict $forced] || ![string is double -strict $sense]} {
        puts stderr "ref_loop: unreadable line in loop.dat: $line"
        exit 1
    }
    lappend points [list $forced $sense]
}
close $channel
if {[llength $points] < 2} {
    puts stderr "ref_loop: loop.dat holds no sweep"
    exit 1
}
set points [lsort -real -index 0 $points]
set crossings {}
foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
    if {[lindex $a 1] * [lindex $b 1] < 0} {
        lappend crossings [format %.2f [expr {[lindex $b 0] * 1e6}]]
    }
}
set report {}
foreach target {1e-9 1e-8 1e-7 1e-6 2e-6} {
    foreach point $points {
        if {[lindex $point 0] >= $target} {
            lappend report [format "%.3g uA: %+.1f mV" [expr {[lindex $point 0] * 1e6}] [expr {[lindex $point 1] * 1e3}]]
            break
        }
    }
}
puts "$lib $vdd V $temp C: ZB - ZA [join $report {, }]; operating points at $crossings uA"
