# bias: the bias and reference core of build/xschem/bias.spice in rows of
# units, wired through metal4 channels above each row and metal3 trunks at
# the left, as the doublet.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# It writes build/layout/bias.gds and bias.spice, the extraction with the
# devices under their schematic names.
# Bottom to top: VCMQ string; the current-setting resistors side by side;
# PNP array with the amplifier and its sinks; small devices of both
# references with the ZPB mirror's inputs; the ZPC diode; PMOS mirrors, one
# output to a row with its two devices side by side.

# fingers per unit
set per {
    MS1 1 MS2 1 MS3 1 MP1 4 MN1 1 MP2 4 MN2 4 MO1 1 MO2 1
    MZS1 1 MZS2 1 MZS3 1 MZB 6 MZA 6 MZ1 8 MAL1 1 MAL2 1 MA1 4 MA2 4 MAT 1
    MZC 6 MZ5 9 MV 1
    MOG1 12 MOG2 12 MOD1 12 MOD2 12 MOC1 12 MOC2 12 MOV1 12 MOV2 12
    MO1C 12 MO1P 12 MO2C 12 MO2P 12
}
# resistors: W, L and ends as in the schematic; the string in its order
set resistors {
    RQ1  0.35 10  {VSS QB1}
    RQ2  0.35 10  {QB1 VCMQ}
    RQ4  0.35 10  {VCMQ QT1}
    RQ5  0.35 10  {QT1 QT2}
    RQ6  0.35 10  {QT2 QT3}
    RQ7  0.35 10  {QT3 QT4}
    RQ8  0.35 10  {QT4 QT5}
    RQ9  0.35 10  {QT5 QT6}
    RQ10 0.35 10  {QT6 VDD}
    RB   0.69 12  {VSS RS}
    RZ1  0.69 24  {ZE2 ZB}
    RZ2  0.69 170 {VSS ZC}
    RCM  0.69 35  {VX VCMF}
}
# PNPs: the single device in the centre of a 3 x 3 array, the eight around it
set pnp sky130_fd_pr__pnp_05v5_W3p40L3p40
set pnps {QZ1 ZA 1 QZ2 ZE2 8}
set port_order {VCMF VCMQ IBF1 IBF2 IBGM IBCM IBDAC VDD VSS}

source layout/draw.tcl

# 3 x 3 PNP array from the kit's fixed cell: terminals C (centre emitter),
# R (the ring of eight emitters, joined on a metal2 frame) and B (base and
# collector: each base ring strapped to its collector ring on local
# interconnect, the bottom collector ring on metal1)
proc unit_pnp {cell type} {
    set p [dict merge [sky130::${type}_defaults] {nx 3 ny 3}]
    set dev ${cell}_dev
    # the kit's fixed cell goes in at the box
    cellname create $dev
    load $dev
    box values 0 0 0 0
    sky130::${type}_draw $p
    save $dev
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set pitch [um [dict get $p xstep]]
    set size [expr {$bx2 - $bx1 - 2 * $pitch}]
    cellname create $cell
    load $cell
    box values 0 0 0 0
    getcell $dev child $bx1 $by1 parent 0 0
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set x0 [expr {$i * $pitch}]
            set y0 [expr {$j * $pitch}]
            set xc [expr {$x0 + $size / 2}]
            set yc [expr {$y0 + $size / 2}]
            # base to collector, below the emitter
            paint_box locali [expr {$xc - 60}] [expr {$y0 + 92}] [expr {$xc + 60}] [expr {$y0 + 230}]
            # emitter plate up to metal2
            paint_box via1 [expr {$xc - 200}] [expr {$yc - 200}] [expr {$xc + 200}] [expr {$yc + 200}]
            paint_box metal2 [expr {$xc - 240}] [expr {$yc - 240}] [expr {$xc + 240}] [expr {$yc + 240}]
            set ex($i,$j) $xc; set ey($i,$j) $yc
        }
    }
    # frame through the eight outer emitters
    set lo $ex(0,0); set hi $ex(2,2)
    paint_box metal2 [expr {$lo - 60}] [expr {$lo - 60}] [expr {$hi + 60}] [expr {$lo + 60}]
    paint_box metal2 [expr {$lo - 60}] [expr {$hi - 60}] [expr {$hi + 60}] [expr {$hi + 60}]
    paint_box metal2 [expr {$lo - 60}] [expr {$lo - 60}] [expr {$lo + 60}] [expr {$hi + 60}]
    paint_box metal2 [expr {$hi - 60}] [expr {$lo - 60}] [expr {$hi + 60}] [expr {$hi + 60}]
    # bottom collector ring of the bottom row on metal1
    set yv 76
    set xv1 [expr {$ex(0,0) - 500}]
    set xv2 [expr {$ex(2,0) + 500}]
    for {set x $xv1} {$x + 34 <= $xv2} {incr x 72} {
        paint_box viali $x [expr {$yv - 17}] [expr {$x + 34}] [expr {$yv + 17}]
    }
    paint_box metal1 [expr {$xv1 - 12}] [expr {$yv - 23}] [expr {$x - 38 + 12}] [expr {$yv + 23}]
    save $cell
    return [dict create cell $cell bbox [list 0 0 [expr {2 * $pitch + $size}] [expr {2 * $pitch + $size}]] well 0 \
        terms [dict create C [list $ex(1,1) $ey(1,1) metal2] R [list $ex(0,2) $ey(0,2) metal2] \
            B [list $ex(2,0) $yv metal1]]]
}

# sizes from the schematic; widths per finger on the 10 nm grid (the
# generator centres each finger)
set schematic [netlist_devices build/xschem/bias.spice]
set f [open build/xschem/bias.spice]
set text [read $f]
close $f
foreach {name w l ends} $resistors {
    if {![regexp "\nX$name $ends VSS sky130_fd_pr__res_high_po W=$w L=$l " $text]} { error "$name: not $w x $l on $ends" }
}
foreach {name emitter m} $pnps {
    if {![regexp "\nX$name VSS VSS $emitter $pnp m=$m " $text]} { error "$name: not $m on $emitter" }
}

file mkdir build/layout
cd build/layout
snap internal

device_units bias [schematic_table $schematic $per]
set resunit {}
foreach {name w l ends} $resistors {
    set key res_[string map {. p} ${w}_$l]
    if {![info exists unit($key)]} { set unit($key) [unit_res bias_$key $w $l] }
    set res($name) [list $name $unit($key) [dict create A [lindex $ends 0] Z [lindex $ends 1]]]
}
set pnpunit [unit_pnp bias_pnp $pnp]

cellname create bias
load bias
set gap 200
set y 0
set y [place_row [lmap n {RQ1 RQ2 RQ4 RQ5 RQ6 RQ7 RQ8 RQ9 RQ10} {set res($n)}] 0 $y 300]
set y [place_row [lmap n {RB RZ1 RZ2 RCM} {set res($n)}] 0 $y 300]
set y [place_row [concat [list [list QZ $pnpunit {C ZA R ZE2 B VSS}]] [items MZ1] [items MZ5] \
    [lindex [centroid 1 4 {MA1 MA2}] 0]] 0 $y $gap]
set y [place_row [concat [items MN1] [items MN2] [items MAT] [items MS2] [items MS3] \
    [items MZS2] [items MZS3] [items MV]] 0 $y $gap]
set y [place_row [concat [items MS1] [items MZS1] [items MP1] [items MP2] [items MO1] [items MO2] \
    [lindex [centroid 1 4 {MAL1 MAL2}] 0] [items MZB] [items MZA]] 0 $y $gap]
set y [place_row [items MZC] 0 $y $gap]
foreach {one two} {MOG1 MOG2 MOD1 MOD2 MOC1 MOC2 MOV1 MOV2 MO1P MO1C MO2P MO2C} {
    lassign [items $two] a b
    set y [place_row [list $a {*}[items $one] $b] 0 $y $gap]
}
trunks -300 $port_order

save bias
select top cell
lassign [box size] bw bh
set size [format "bias: %d devices, %.2f x %.2f um" [expr {[dict size $schematic] + [llength $resistors] / 4 + [llength $pnps] / 3}] [expr {$bw * 0.005}] [expr {$bh * 0.005}]]
gds write bias.gds
set names {}
dict for {name dev} $schematic { lappend names $name [lindex $dev 0] [lrange $dev 1 4] }
foreach {name w l ends} $resistors { lappend names $name sky130_fd_pr__res_high_po $ends }
# both PNPs have collector and base on VSS: named by emitter below
lappend names QZ $pnp {VSS VSS}
merged_netlist bias $names
set f [open bias.spice]
set text [read $f]
close $f
set out {}
foreach line [split $text \n] {
    if {[regexp {^XQZ\S* VSS VSS (\S+) (.*)$} $line -> emitter rest]} {
        set name [lindex $pnps [expr {[lsearch -exact $pnps $emitter] - 1}]]
        set m [lindex $pnps [expr {[lsearch -exact $pnps $emitter] + 1}]]
        if {![regexp -nocase "^${pnp}( M=$m)?\$" $rest]} { error "$name: $line" }
        set line "X$name VSS VSS $emitter $pnp m=$m mult=$m"
    }
    lappend out $line
}
set f [open bias.spice w]
puts -nonewline $f [join $out \n]
close $f
if {[info exists env(LAYOUT_CHECK)]} { flat_check bias }
puts $size
quit -noprompt
