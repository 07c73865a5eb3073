package require tcltest 2.5
namespace import -force ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout draw.tcl]

# three unequal fingers of one switch, one shorted dummy and a resistor
set fingers {
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.5 as=0.5 ps=3.5 w=3 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.5 as=3 ps=8 w=3 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1.2k ps=0 w=3 l=0.15
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0 ps=0 w=3 l=0.15
X5 A B VSS sky130_fd_pr__res_high_po_0p69 l=100
}

proc merged {switch} {
    return "* merged
$switch
X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1.2k ps=0 w=3 l=0.15 m=2
X2 A B VSS sky130_fd_pr__res_high_po_0p69 l=100
C0 A VSS 1.5f"
}

# the ad, as, pd and ps of each MOS line
proc areas {text} {
    set out {}
    foreach line [split $text \n] {
        if {![string match X* $line] || ![string match *ad=* $line]} continue
        set row {}
        foreach key {ad as pd ps} {
            regexp -nocase " $key=(\\S+)" $line -> value
            lappend row [format %.4g $value]
        }
        lappend out $row
    }
    return $out
}

test sums-known {sums over the fingers, divided by m} -body {
    areas [finger_sums [merged "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.15 M=3"] $fingers]
} -result {{0.6667 1.833 3.667 5.833} {2 600 6 0}}

test sums-reversed {drain and source written the other way round} -body {
    areas [finger_sums [merged "X0 B G A VSS sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=3 l=0.15 M=3"] $fingers]
} -result {{1.833 0.6667 5.833 3.667} {2 600 6 0}}

test sums-rest {other lines as they were} -body {
    lrange [split [finger_sums [merged "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.15 M=3"] $fingers] \n] 2 end
} -result {{X1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=600 ps=0 w=3 l=0.15 m=2} {X2 A B VSS sky130_fd_pr__res_high_po_0p69 l=100} {C0 A VSS 1.5f}}

test sums-missing-finger {merged width not that of the fingers} -body {
    finger_sums [merged "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.15 M=4"] $fingers
} -returnCodes error -match glob -result {fingers 9.0 wide for 12.0 *}

test sums-no-fingers {merged device that no finger makes} -body {
    finger_sums [merged "X0 A G C VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.15 M=3"] $fingers
} -returnCodes error -match glob -result {no fingers for *}

test sums-left-over {fingers that no merged device takes} -body {
    finger_sums "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.15 M=3" $fingers
} -returnCodes error -match glob -result {no merged device for fingers *}

test sums-garbled-number {area that is no number} -body {
    finger_sums [merged "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.15 M=3"] \
        [string map {ad=0.5 ad=0.5x} $fingers]
} -returnCodes error -result {not a number: 0.5x}

test sums-no-area {finger without its source area} -body {
    finger_sums [merged "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.15 M=3"] \
        [string map {{as=3 } {}} $fingers]
} -returnCodes error -match glob -result {no as in X2 *}

test number-suffix {scale suffixes} -body {
    lmap text {5.24494k 2meg 1.5f -3e2} { format %.6g [spice_number $text] }
} -result {5244.94 2e+06 1.5e-15 -300}

cleanupTests
