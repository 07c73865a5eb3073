# offset_dac: every device of build/xschem/offset_dac.spice in rows of units,
# wired through metal4 channels above each row and metal3 trunks at the left,
# as in the doublet. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/offset_dac.tcl
# It writes build/layout/offset_dac.gds and offset_dac.spice, the extraction
# with the devices under their schematic names.
# Bottom to top: filter resistor; replica resistors and the bias resistors;
# bias nfets, reference and filter capacitors; PMOS mirrors; replica tails;
# replica pairs; the 63 unit sinks in one common-centroid array in a ring of
# dummies; steering switches in bit order; bit inverters.

# fingers per unit (default: all of a device's fingers in one unit)
set per {
    M0 8  MA 8  MPA 8  MPB 10  MVD 1  MDD 2  MX 1
    MR1 1  MR2 1  MR3 1  MR4 1  MT1 2  MT2 2  MT3 2  MT4 2
    MP1 2  MP2 2  MP3 2  MP4 2
    MU0 1  MU1 1  MU2 1  MU3 1  MU4 1  MU5 1
}
# unit sinks: rows and places of the array inside its dummy ring
set array_rows 7
set array_columns 9
# short switches: nf=1 copies stacked in one guard ring, at most this many
set stack 8

set port_order {DP DN T0 T1 T2 T3 T4 T5 IBN VDD VSS}
source layout/draw.tcl
set schematic build/xschem/offset_dac.spice
set devices [netlist_devices $schematic]

# resistors and capacitors of the schematic: name -> {model A Z W L m}
proc passive_devices {file} {
    set f [open $file]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    set out [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^X([RC]\S+)} [lindex $words 0] -> name]} continue
        set model [lindex $words [lsearch -glob $words *__*]]
        lassign [lrange $words 1 2] a z
        foreach key {W L} { regexp "(?:^| )$key=(\[0-9.e+-\]+)" $line -> value($key) }
        set m 1
        regexp {(?:^| )m=([0-9]+)} $line -> m
        dict set out $name [list $model $a $z $value(W) $value(L) $m]
    }
    return $out
}
set passives [passive_devices $schematic]

file mkdir build/layout
cd build/layout
snap internal

# ---- units ----
# Short-channel unit: m copies of one finger stacked in one guard ring, gate
# contacts on top of each copy. Multi-finger devices this narrow would get
# gate contacts on both sides in turn and leave no room for straps.
# Sources on a metal2 column at the left strip, drains at the right strip;
# terminals D G S B as unit_mos.
proc unit_stack {cell type w l m} {
    set p [dict merge [sky130::${type}_defaults] [list w $w l $l nf 1 m $m botc 0 viagb 100]]
    set dev ${cell}_dev
    kit_cell $dev $type $p
    set diffc [concat [mag_rects $dev.mag ndiffc] [mag_rects $dev.mag pdiffc]]
    set pads [mag_rects $dev.mag polycont]
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set xs {}; set ys {}
    foreach r $diffc {
        lappend xs [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        lappend ys [expr {([lindex $r 1] + [lindex $r 3]) / 2}]
    }
    lassign [lsort -integer -unique $xs] xsrc xdrn
    set ys [lsort -integer -unique $ys]
    # ring metal1: below the lowest copy
    set ring {}
    set ylow [expr {[tcl::mathfunc::min {*}$ys] - [um $w] / 2 - 20}]
    foreach r [mag_rects $dev.mag metal1] { if {[lindex $r 3] < $ylow} { lappend ring $r } }
    lassign [bbox_of $ring] rx1 ry1 rx2 ry2

    cellname create $cell
    load $cell
    box values 0 0 0 0
    getcell $dev child 0 0 parent 0 0
    # gates: a bar from each pad to a metal1 column at the left
    set colx2 [expr {$bx1 - 60}]
    set colx1 [expr {$colx2 - 60}]
    set gy {}
    foreach r $pads {
        lassign $r a b c d
        paint_box metal1 $colx1 [expr {$b - 6}] [expr {$c + 12}] [expr {$d + 6}]
        lappend gy [expr {$b - 6}] [expr {$d + 6}]
    }
    set gylo [tcl::mathfunc::min {*}$gy]
    set gyhi [tcl::mathfunc::max {*}$gy]
    paint_box metal1 $colx1 $gylo $colx2 $gyhi
    # via1 on every strip
    foreach y $ys {
        foreach x [list $xsrc $xdrn] {
            paint_box metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
            paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
        }
    }
    set y0 [lindex $ys 0]
    set yt [lindex $ys end]
    # sources: column up to the top copy, then left to the anchor
    set xg [expr {($colx1 + $colx2) / 2}]
    set xa [expr {$xg + 180}]
    paint_box metal2 [expr {$xsrc - 26}] [expr {$y0 - 32}] [expr {$xsrc + 26}] [expr {$yt + 32}]
    paint_box metal2 [expr {$xa - 40}] [expr {$yt - 32}] [expr {$xsrc + 26}] [expr {$yt + 32}]
    # drains: column up past the source jog to the anchor
    set yd [expr {$yt + 110}]
    paint_box metal2 [expr {$xdrn - 26}] [expr {$y0 - 32}] [expr {$xdrn + 26}] [expr {$yd + 30}]
    # bulk: the ring's metal1 run out to the anchor
    set xb [expr {max($xdrn, $xa) + 160}]
    paint_box metal1 [expr {$rx2 - 20}] $ry1 [expr {$xb + 30}] $ry2
    save $cell
    return [dict create cell $cell well [string match *pfet* $type] \
        bbox [list $colx1 $by1 [expr {max($bx2, $xb + 50)}] [expr {max($by2, $yd + 60)}]] \
        terms [dict create \
            G [list $xg [expr {$gyhi - 32}] metal1] \
            D [list $xdrn $yd metal2] \
            S [list $xa $yt metal2] \
            B [list $xb [expr {($ry1 + $ry2) / 2}] metal1]]]
}

# every MOS device: units by its fingers per unit; short ones stacked
foreach {name dev} $devices {
    lassign $dev model d g s b w l nf m
    set fingers [expr {$nf * $m}]
    set fw [expr {double($w) / $nf}]
    if {$l < 0.2} {
        set p [expr {min($fingers, $stack)}]
        set key [string map {. p} stack_${model}_${fw}_${l}_$p]
        if {![info exists unit($key)]} { set unit($key) [unit_stack offset_dac_u[llength [array names unit]] $model $fw $l $p] }
    } else {
        set p [expr {[dict exists $per $name] ? [dict get $per $name] : $fingers}]
        set key [string map {. p} ${model}_${fw}_${l}_$p]
        if {![info exists unit($key)]} { set unit($key) [unit_mos offset_dac_u[llength [array names unit]] $model $fw $l $p] }
    }
    if {$fingers % $p} { error "$name: $fingers fingers are no multiple of $p" }
    set devunit($name) $unit($key)
    set count($name) [expr {$fingers / $p}]
    set nets($name) [dict create D $d G $g S $s B $b]
}
# passive units
foreach {name dev} $passives {
    lassign $dev model a z w l m
    if {[string match *res* $model]} {
        set key res_[string map {. p} ${w}_$l]
        if {![info exists unit($key)]} { set unit($key) [unit_res offset_dac_$key $w $l] }
        set terms [dict create A $a Z $z]
    } else {
        set key mim_${w}_$l
        if {![info exists unit($key)]} { set unit($key) [unit_mim offset_dac_$key $w $l] }
        set terms [dict create T $a M $z]
    }
    set devunit($name) $unit($key)
    set count($name) $m
    set nets($name) $terms
}

# ---- unit-sink array ----
# Bit 0's unit in the centre place; every other bit in point-mirrored pairs.
# Half-places sorted by distance from the centre (then angle) take the bits in
# the order of their pairs' quantiles, so each bit spans near and far places
# alike and its centroid is the centre.
set sinks {}
foreach k {5 4 3 2 1 0} { lappend sinks MU$k }
set dummy_unit $devunit(MU0)
set R $array_rows; set K $array_columns
lassign [dict get $dummy_unit bbox] ux1 uy1 ux2 uy2
set pitch_x [expr {$ux2 - $ux1 + 200.0}]
# every array row one pitch high, room for 8 tracks (VSS NXF G0-G5)
set pitch_y [expr {$uy2 - $uy1 + 300 + 8 * $track_pitch + 200}]
set centre [expr {($R * $K) / 2}]
set half {}
for {set p 0} {$p < $centre} {incr p} {
    set dx [expr {($p % $K - ($K - 1) / 2.0) * $pitch_x}]
    set dy [expr {($p / $K - ($R - 1) / 2.0) * $pitch_y}]
    lappend half [list $p [expr {round(($dx * $dx + $dy * $dy) / 1e4)}] [expr {atan2($dy, $dx)}]]
}
set half [lsort -real -index 2 $half]
set half [lsort -integer -index 1 $half]
set targets {}
foreach name [lrange $sinks 0 end-1] {
    set pairs [expr {$count($name) / 2}]
    for {set i 0} {$i < $pairs} {incr i} { lappend targets [list [expr {($i + 0.5) / $pairs}] $name] }
}
set targets [lsort -real -index 0 $targets]
if {[llength $targets] != [llength $half]} { error "[llength $targets] pairs for [llength $half] places" }
set places [lrepeat [expr {$R * $K}] -]
lset places $centre MU0
foreach place $half target $targets {
    set p [lindex $place 0]
    lset places $p [lindex $target 1]
    lset places [expr {$R * $K - 1 - $p}] [lindex $target 1]
}
# Under a gradient that grows with r^2 from the centre, the step into bit k
# errs by bit k's sum of r^2 less the sum of the bits below it and less the mean
# unit's: swaps of pairs between bits while the worst such step improves.
set r2 {}
for {set p 0} {$p < $R * $K} {incr p} {
    set dx [expr {($p % $K - ($K - 1) / 2.0) * $pitch_x / 200.0}]
    set dy [expr {($p / $K - ($R - 1) / 2.0) * $pitch_y / 200.0}]
    lappend r2 [expr {$dx * $dx + $dy * $dy}]
}
set mean [expr {[tcl::mathop::+ {*}$r2] / double($R * $K)}]
proc carry_errors {places r2 mean} {
    foreach k {0 1 2 3 4 5} { set sum($k) 0.0 }
    foreach name $places x $r2 { set k [string index $name end]; set sum($k) [expr {$sum($k) + $x}] }
    set below 0.0
    set errors {}
    foreach k {1 2 3 4 5} {
        set below [expr {$below + $sum([expr {$k - 1}])}]
        lappend errors [expr {($sum($k) - $below - $mean) / $mean}]
    }
    return $errors
}
proc worst {errors} { tcl::mathfunc::max {*}[lmap e $errors {expr {abs($e)}}] }
set start [worst [carry_errors $places $r2 $mean]]
set total [expr {$R * $K}]
while 1 {
    set best [worst [carry_errors $places $r2 $mean]]
    set swap {}
    for {set i 0} {$i < $centre} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $centre} {incr j} {
            set a [lindex $places $i]; set b [lindex $places $j]
            if {$a eq $b} continue
            set trial $places
            foreach p [list $i [expr {$total - 1 - $i}]] { lset trial $p $b }
            foreach p [list $j [expr {$total - 1 - $j}]] { lset trial $p $a }
            set w [worst [carry_errors $trial $r2 $mean]]
            if {$w < $best - 1e-9} { set best $w; set swap $trial }
        }
    }
    if {$swap eq ""} break
    set places $swap
}
# map, top row first, with the ring of dummies
puts "offset_dac array (bit of each unit sink, d dummy):"
puts "  [string repeat {d } [expr {$K + 2}]]"
for {set r [expr {$R - 1}]} {$r >= 0} {incr r -1} {
    set line "d "
    for {set k 0} {$k < $K} {incr k} { append line "[string index [lindex $places [expr {$r * $K + $k}]] end] " }
    puts "  ${line}d"
}
puts "  [string repeat {d } [expr {$K + 2}]]"
puts [format "offset_dac array: steps into bits 1-5 under an r^2 gradient, in mean unit errors: %s (worst %.2f before the swaps)" \
    [join [lmap e [carry_errors $places $r2 $mean] {format %+.2f $e}] " "] $start]
set dummy_nets [dict create D VSS G VSS S VSS B VSS]
set arrayrows {}
set used {}
set ringrow {}
for {set k 0} {$k < $K + 2} {incr k} { lappend ringrow [list dummy_[incr ndummy] $dummy_unit $dummy_nets] }
lappend arrayrows $ringrow
for {set r 0} {$r < $R} {incr r} {
    set row [list [list dummy_[incr ndummy] $dummy_unit $dummy_nets]]
    for {set k 0} {$k < $K} {incr k} {
        set name [lindex $places [expr {$r * $K + $k}]]
        dict incr used $name
        lappend row [list ${name}_[dict get $used $name] $devunit($name) $nets($name)]
    }
    lappend row [list dummy_[incr ndummy] $dummy_unit $dummy_nets]
    lappend arrayrows $row
}
set ringrow {}
for {set k 0} {$k < $K + 2} {incr k} { lappend ringrow [list dummy_[incr ndummy] $dummy_unit $dummy_nets] }
lappend arrayrows $ringrow

# ---- placement ----
cellname create offset_dac
load offset_dac
set gap 200
set y 0
set y [place_row [items RF] 0 $y 300]
set y [place_row [concat [items RR1] [items RR2] [items RCD] [items RDD]] 0 $y 300]
set y [place_row [concat [items M0] [items MA] [items MDD] [items MVD] [items MX] [items CF]] 0 $y 300]
set mirrors [concat {*}[centroid 1 8 {MP1 MP2}] {*}[centroid 1 4 {MP3 MP4}]]
set y [place_row [concat $mirrors [items MPA] [items MPB]] 0 $y $gap]
foreach row [centroid 2 8 {MT1 MT2 MT3 MT4}] { set y [place_row $row 0 $y $gap] }
# replica pairs: two rows, a dummy at each end
set rdummy [list $devunit(MR1) $dummy_nets]
foreach row [centroid 2 10 {MR2 MR3 MR1 MR4}] side {a b} {
    set row [concat [list [list rdummy_${side}0 {*}$rdummy]] $row [list [list rdummy_${side}1 {*}$rdummy]]]
    set y [place_row $row 0 $y $gap]
}
foreach row $arrayrows {
    set next [expr {$y + $pitch_y}]
    if {[place_row $row 0 $y $gap] > $next} { error "array row over its pitch" }
    set y $next
}
# steering switches in bit order, each bit's pair side by side
set switches {}
for {set k 0} {$k < 6} {incr k} {
    for {set i 0} {$i < $count(MSP$k)} {incr i} {
        lappend switches [list MSP${k}_$i $devunit(MSP$k) $nets(MSP$k)] [list MSN${k}_$i $devunit(MSN$k) $nets(MSN$k)]
    }
}
set y [place_row $switches 0 $y $gap]
# bit inverters, nfets then pfets
set inverters {}
foreach kind {MIN MIP} { for {set k 0} {$k < 6} {incr k} { lappend inverters {*}[items $kind$k] } }
set y [place_row $inverters 0 $y $gap]
trunks -300 $port_order

save offset_dac
select top cell
lassign [box size] bw bh
set size [format "%.2f x %.2f um" [expr {$bw * 0.005}] [expr {$bh * 0.005}]]
gds write offset_dac.gds
# schematic names for the merged devices
set kit_names {}
dict for {name dev} $devices { lappend kit_names $name [lindex $dev 0] [lrange $dev 1 4] }
dict for {name dev} $passives { lappend kit_names $name [lindex $dev 0] [lrange $dev 1 2] }
merged_netlist offset_dac $kit_names
if {[info exists env(LAYOUT_CHECK)]} { flat_check offset_dac }
puts "offset_dac: $size, 63 unit sinks in a $R x $K common-centroid array with [expr {2 * ($R + $K) + 4}] dummies"
quit -noprompt
