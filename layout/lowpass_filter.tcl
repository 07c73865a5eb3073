# lowpass_filter: the two OTAs of build/layout/ota.mag, their resistors and
# the four integrating capacitors of build/xschem/lowpass_filter.spice, all
# mirrored about one vertical axis. Bottom to top: x1 upside down with its pins
# on top, bus A, the resistor row, the capacitor array, bus B, x2. Each bus is
# a stack of metal4 lines; a P net and its N twin share a line's height where
# both stay in their own half. OTA pins and resistor ends reach the lines on
# metal3 drops, the capacitor array through metal3 trunks at its sides, which
# also join bus A to bus B.
# Run from the project root after layout/ota.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lowpass_filter.tcl
# It writes build/layout/lowpass_filter.gds and lowpass_filter.spice: the OTA
# cell's own extraction as .subckt ota, then the filter with x1 and x2, the
# resistors and capacitors under their schematic names and its wiring.

# P nets left of the axis, their twins right
set twin {INP INN A1N A1P O1P O1N A2N A2P OUTP OUTN}
# resistors from the middle out, left half; the right half takes the mirror
set resistor_order {RQ1 RF1 R21 RI1}
set mirror {RQ1 RQ2 RF1 RF2 R21 R22 RI1 RI2}
# capacitor array, bottom row first, inside a ring of dummies: the right half
# is the left mirrored with twins swapped, and each capacitor's centroid is
# the array's centre
set cap_rows {
    {C11 C21 C11 C12 C22 C12}
    {C22 C12 C22 C21 C11 C21}
    {C21 C11 C21 C22 C12 C22}
    {C12 C22 C12 C11 C21 C11}
}
set cap_twin {C11 C12 C21 C22}
# channel tracks of the even capacitor rows, bottom up; odd rows swap twins
set cap_tracks {VSS O1P O1N A1N A1P OUTP OUTN A2N A2P}
# capacitor-array trunks, from the array outward
set left_trunks {A1N A2N O1P OUTP VSS VDD VCMF}
set right_trunks {A1P A2P O1N OUTN VSS VDD VCMF}
# bus lines from the OTA outward; nets on one level share its height
set bus(A) {CM1 IB1 VCMF VSS OUTP OUTN VDD {A1N A1P} {O1P O1N} {INP INN} {A2N A2P}}
set bus(B) {{A2N A2P} {OUTP OUTN} VSS VDD VCMF CM2 IB2}
set port_order {INP INN OUTP OUTN VCMF IB1 IB2 VDD VSS}
set ota_ports {INP INN OUTP OUTN VCMREF CMO CMC IBN VDD VSS}

source layout/draw.tcl

# instances, resistors and capacitors of the schematic
proc filter_parts {file} {
    set f [open $file]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    set parts [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} { set inside [expr {[lindex $words 1] eq "lowpass_filter"}]; continue }
        if {!$inside} continue
        set name [lindex $words 0]
        if {[regexp {^x\d} $name]} {
            dict set parts $name [list ota [lrange $words 1 end-1]]
        } elseif {[regexp {^X(R\S+)} $name -> n]} {
            regexp {W=(\S+)} $line -> w; regexp {L=(\S+)} $line -> l
            dict set parts $n [list res [lrange $words 1 2] $w $l]
        } elseif {[regexp {^X(C\S+)} $name -> n]} {
            regexp {W=(\S+)} $line -> w; regexp {L=(\S+)} $line -> l; regexp {(?:^| )m=(\d+)} $line -> m
            dict set parts $n [list mim [lrange $words 1 2] $w $l $m]
        }
    }
    return $parts
}

# port pins of a saved cell: name -> {layer x1 y1 x2 y2}
proc cell_ports {file} {
    set f [open $file]
    set lines [split [read $f] \n]
    close $f
    set ports [dict create]
    foreach line $lines next [lrange $lines 1 end] {
        if {[lindex $line 0] eq "rlabel" && [lindex $next 0] eq "port"} {
            dict set ports [lindex $line end] [lrange $line 1 5]
        }
    }
    return $ports
}

# res_high_po of any width: the 5.73 um generator, given the width; turned
# to lie along x like unit_res
proc unit_res_wide {cell w l} {
    set type sky130_fd_pr__res_high_po_5p73
    set p [dict merge [sky130::${type}_defaults] [list w $w l $l wmin $w wmax $w]]
    set dev ${cell}_dev
    kit_cell $dev $type $p
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set ys {}
    foreach r [mag_rects $dev.mag xpolycontact] { lappend ys [expr {([lindex $r 1] + [lindex $r 3]) / 2}] }
    set yp [tcl::mathfunc::max {*}$ys]
    cellname create $cell
    load $cell
    box values 0 0 0 0
    getcell $dev 90 child 0 0 parent 0 0
    save $cell
    return [dict create cell $cell bbox [list -$by2 -$bx2 $by2 $bx2] well 0 \
        terms [dict create A [list -$yp 0 metal1] Z [list $yp 0 metal1]]]
}

# the twin of a net, or the net itself
proc twin_of {net} {
    foreach {p n} $::twin {
        if {$net eq $p} { return $n }
        if {$net eq $n} { return $p }
    }
    return $net
}

# a row of units across the axis, the right half flipped to mirror the left;
# tracks in the channel above, bottom up in the given order of nets, each
# between two lines of the shield net across the whole row
proc mirror_row {items x0 y0 gap order shield} {
    set n [llength $items]
    set x $x0
    set stubs {}
    set top -1e9
    foreach item $items i [lsearch -all $items *] {
        lassign $item name u nets
        lassign [dict get $u bbox] bx1 by1 bx2 by2
        set flip [expr {2 * $i >= $n}]
        set ox [expr {$flip ? $x + $bx2 : $x - $bx1}]
        set oy [expr {$y0 - $by1}]
        box values 0 0 0 0
        getcell [dict get $u cell] [expr {$flip ? "h" : "0"}] child 0 0 parent $ox $oy
        identify $name
        dict for {t net} $nets {
            lassign [dict get $u terms $t] ax ay layer
            lappend stubs [list $net [expr {$flip ? $ox - $ax : $ox + $ax}] [expr {$oy + $ay}] $layer]
        }
        set top [expr {max($top, $y0 + $by2 - $by1)}]
        set x [expr {$x + $bx2 - $bx1 + $gap}]
    }
    set used [lsort -unique [lmap s $stubs {lindex $s 0}]]
    set nets [lmap net $order {if {$net ni $used} continue; set net}]
    foreach net $used { if {$net ni $nets} { error "no track for $net" } }
    set ybase [expr {$top + 300}]
    set slots [list $shield]
    foreach net $nets { if {$net ne $shield} { lappend slots $net $shield } }
    foreach net $slots i [lsearch -all $slots *] {
        if {$net eq $shield && $i > 0} {
            lappend ::tracks($shield) [list [expr {$ybase + $i * $::track_pitch}] $x0 [expr {$x - $gap}]]
            continue
        }
        set ty($net) [expr {$ybase + $i * $::track_pitch}]
        set tx1($net) 1e9; set tx2($net) -1e9
    }
    foreach s $stubs {
        lassign $s net sx sy layer
        stack_to_m3 $sx $sy $layer
        paint_box metal3 [expr {$sx - 40}] $sy [expr {$sx + 40}] $ty($net)
        via3_at $sx $ty($net)
        set tx1($net) [expr {min($tx1($net), $sx)}]
        set tx2($net) [expr {max($tx2($net), $sx)}]
    }
    foreach net $nets { lappend ::tracks($net) [list $ty($net) $tx1($net) $tx2($net)] }
    return [expr {$ybase + [llength $slots] * $::track_pitch + 200}]
}

# bus lines: height of each net's line, from y0 one pitch per level
proc bus_levels {name y0} {
    global line reach
    set y $y0
    foreach level $::bus($name) {
        foreach net $level { set line($name,$net) $y; set reach($name,$net) {} }
        incr y $::track_pitch
    }
    return [expr {$y - $::track_pitch}]
}

# a metal3 drop from (x y) to the net's line in a bus
proc drop {bus net x y} {
    global line reach
    paint_box metal3 [expr {$x - 40}] [expr {min($y, $line($bus,$net))}] [expr {$x + 40}] [expr {max($y, $line($bus,$net))}]
    via3_at $x $line($bus,$net)
    lappend reach($bus,$net) $x
}

set parts [filter_parts build/xschem/lowpass_filter.spice]
file mkdir build/layout
cd build/layout
snap internal
if {![file exists ota.mag]} { error "no build/layout/ota.mag: run layout/ota.tcl first" }
set pins [cell_ports ota.mag]
load ota
select top cell
lassign [box values] ox1 oy1 ox2 oy2
# the OTA's middle, where its twin pins mirror
set middle [expr {($ox1 + $ox2) / 2}]
foreach {p n} {INP INN OUTP OUTN} {
    set a [dict get $pins $p]; set b [dict get $pins $n]
    if {[lindex $a 1] + [lindex $b 3] != 2 * $middle || [lindex $a 2] != [lindex $b 2]} {
        error "OTA pins $p and $n do not mirror about x [expr {$middle * 0.005}] um"
    }
}

# units
dict for {name part} $parts {
    lassign $part kind terms w l m
    set key [string map {. p} ${kind}_${w}_$l]
    if {$kind eq "res" && ![info exists unit($key)]} { set unit($key) [unit_res_wide lowpass_filter_$key $w $l] }
    if {$kind eq "mim" && ![info exists unit($key)]} { set unit($key) [unit_mim lowpass_filter_$key $w $l] }
    if {$kind ne "ota"} { set partunit($name) $unit($key) }
}

cellname create lowpass_filter
load lowpass_filter
set gap 300

# x1 upside down at the bottom, its pins on top, its middle on the axis
set X [expr {-$middle}]
set Y1 $oy2
set ytop [expr {$oy2 - $oy1}]
box values 0 0 0 0
getcell ota v child 0 0 parent $X $Y1
identify x1
set ya [bus_levels A [expr {$ytop + 500}]]

# resistor row, left half; the right half its mirror
set ry [expr {$ya + 500}]
set rtop $ry
set rx 4000
set placed {}
foreach name $resistor_order {
    set u $partunit($name)
    lassign [dict get $u bbox] bx1 by1 bx2 by2
    set rw [expr {$bx2 - $bx1}]
    set cy [expr {$ry - $by1}]
    set rtop [expr {max($rtop, $ry + $by2 - $by1)}]
    set cx [expr {$rx + $rw / 2}]
    set other [dict get $mirror $name]
    lassign [lindex [dict get $parts $name] 1] n1 n2
    lassign [lindex [dict get $parts $other] 1] t1 t2
    if {[twin_of $n1] ne $t1 || [twin_of $n2] ne $t2} { error "$other is no twin of $name" }
    foreach {id x a z} [list $name [expr {-$cx}] $n1 $n2  $other $cx $t2 $t1] {
        box values 0 0 0 0
        getcell [dict get $u cell] child 0 0 parent $x $cy
        identify $id
        lappend placed [list $u $x $cy [dict create A $a Z $z]]
    }
    set rx [expr {$rx + $rw + $gap}]
}

# capacitor array: mirror and centroid checked, a ring of dummies
foreach name [dict keys $cap_twin] {
    lassign [dict get $parts $name] - terms w l m
    set other [dict get $cap_twin $name]
    lassign [lindex [dict get $parts $other] 1] t1 t2
    if {[twin_of [lindex $terms 0]] ne $t1 || [twin_of [lindex $terms 1]] ne $t2} { error "$other is no twin of $name" }
    foreach c [list $name $other] {
        lassign [dict get $parts $c] - terms w l m
        set devunit($c) $partunit($c)
        set want($c) $m
        set nets($c) [dict create T [lindex $terms 0] M [lindex $terms 1]]
        set used($c) 0; set offx($c) 0.0; set offy($c) 0.0
    }
}
set nr [llength $cap_rows]
set nk [llength [lindex $cap_rows 0]]
foreach row $cap_rows r [lsearch -all $cap_rows *] {
    foreach c $row k [lsearch -all $row *] {
        set m [lindex $row [expr {$nk - 1 - $k}]]
        if {[dict exists $cap_twin $c] ? [dict get $cap_twin $c] ne $m : [dict get [lreverse $cap_twin] $c] ne $m} {
            error "capacitor row $r does not mirror: $row"
        }
        incr used($c)
        set offx($c) [expr {$offx($c) + $k - ($nk - 1) / 2.0}]
        set offy($c) [expr {$offy($c) + $r - ($nr - 1) / 2.0}]
    }
}
foreach c [array names want] {
    if {$used($c) != $want($c)} { error "capacitor array holds $used($c) units of $c, the schematic $want($c)" }
    if {$offx($c) != 0 || $offy($c) != 0} { error "$c off the array's centre" }
}
set cu $devunit(C11)
lassign [dict get $cu bbox] cx1 cy1 cx2 cy2
set dummy [list $cu [dict create T VSS M VSS]]
set k 0
set ring [lrepeat [expr {$nk + 2}] x]
set rows [list [lmap i $ring {list dummy_[incr k] {*}$dummy}]]
foreach row $cap_rows {
    set items [list [list dummy_[incr k] {*}$dummy]]
    foreach c $row { lappend items [list ${c}_[incr count($c)] $devunit($c) $nets($c)] }
    lappend items [list dummy_[incr k] {*}$dummy]
    lappend rows $items
}
lappend rows [lmap i $ring {list dummy_[incr k] {*}$dummy}]
set aw [expr {($nk + 2) * ($cx2 - $cx1) + ($nk + 1) * $gap}]
set ax1 [expr {-$aw / 2}]
set ax2 [expr {$ax1 + $aw}]
if {$rx + 400 > $ax2} { error "resistor row ([expr {$rx * 0.005}] um) wider than the capacitor array" }
set y [expr {$rtop + 500}]
foreach row $rows r [lsearch -all $rows *] {
    set order $cap_tracks
    if {$r % 2 == 0} { set order [lmap net $order {twin_of $net}] }
    set y [mirror_row $row $ax1 $y $gap $order VSS]
}
set yb [bus_levels B [expr {$y + 300}]]

# x2 above bus B, its pins below, its middle on the axis
set Y2 [expr {$yb + 500 - $oy1}]
box values 0 0 0 0
getcell ota child 0 0 parent $X $Y2
identify x2

# OTA pins to their lines
foreach inst {x1 x2} {
    lassign [dict get $parts $inst] - instnets
    foreach port $ota_ports net $instnets {
        lassign [dict get $pins $port] layer px1 py1 px2 py2
        set px [expr {$X + ($px1 + $px2) / 2}]
        if {$inst eq "x1"} { drop A $net $px [expr {$Y1 - $py2}] } else { drop B $net $px [expr {$Y2 + $py2}] }
    }
}

# resistor ends down to bus A
foreach p $placed {
    lassign $p u x cy ends
    dict for {t net} $ends {
        lassign [dict get $u terms $t] ax ay layer
        set sx [expr {$x + $ax}]
        set sy [expr {$cy + $ay}]
        stack_to_m3 $sx $sy $layer
        drop A $net $sx $sy
    }
}

# trunks at the array's sides: its tracks, and the lines of both buses
foreach side {left right} {
    set x [expr {$side eq "left" ? $ax1 - 300 : $ax2 + 300}]
    set step [expr {$side eq "left" ? -$::track_pitch : $::track_pitch}]
    foreach net [set ${side}_trunks] {
        set ys {}
        if {[info exists ::tracks($net)]} {
            foreach t $::tracks($net) {
                lassign $t ty tx1 tx2
                paint_box metal4 [expr {min($tx1, $x) - 50}] [expr {$ty - 40}] [expr {max($tx2, $x) + 50}] [expr {$ty + 40}]
                via3_at $x $ty
                lappend ys $ty
            }
        }
        foreach b {A B} {
            if {[info exists line($b,$net)]} {
                via3_at $x $line($b,$net)
                lappend reach($b,$net) $x
                lappend ys $line($b,$net)
            }
        }
        paint_box metal3 [expr {$x - 40}] [tcl::mathfunc::min {*}$ys] [expr {$x + 40}] [tcl::mathfunc::max {*}$ys]
        set x [expr {$x + $step}]
    }
}
foreach net [array names ::tracks] {
    if {$net ni $left_trunks && $net ni $right_trunks} { error "array net $net has no trunk" }
}

# bus lines; a label on each net's first line, bus B first, at the outer end
set labelled {}
foreach b {B A} {
    foreach level $bus($b) {
        set spans {}
        foreach net $level {
            if {![llength $reach($b,$net)]} { error "bus $b line $net reaches nothing" }
            set x1 [expr {[tcl::mathfunc::min {*}$reach($b,$net)] - 50}]
            set x2 [expr {[tcl::mathfunc::max {*}$reach($b,$net)] + 50}]
            foreach s $spans {
                if {$x1 < [lindex $s 1] + 60 && $x2 > [lindex $s 0] - 60} { error "bus $b lines of $level overlap" }
            }
            lappend spans [list $x1 $x2]
            set y $line($b,$net)
            paint_box metal4 $x1 [expr {$y - 40}] $x2 [expr {$y + 40}]
            if {$net in $labelled} continue
            lappend labelled $net
            set lx [expr {$net in [dict values $twin] ? $x2 - 80 : $x1}]
            if {$net in $port_order} {
                port_label $net metal4 $lx [expr {$y - 40}] [expr {$lx + 80}] [expr {$y + 40}]
            } else {
                box values $lx [expr {$y - 40}] [expr {$lx + 80}] [expr {$y + 40}]
                label $net c metal4
            }
        }
    }
}

save lowpass_filter
select top cell
lassign [box size] bw bh
gds write lowpass_filter.gds

# Hierarchical netlist: the OTA cell's own extraction as .subckt ota; the
# filter level from the flat extraction, its resistors and capacitors under
# the schematic's names and its wiring less what the OTA cell holds itself.
proc spice_lines {file} {
    set f [open $file]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    return [split $text \n]
}

proc filter_netlist {parts ports} {
    set names {}
    set nets $ports
    dict for {name part} $parts {
        lassign $part kind terms
        foreach net $terms { if {$net ni $nets} { lappend nets $net } }
        if {$kind eq "res"} { lappend names $name sky130_fd_pr__res_high_po $terms }
        if {$kind eq "mim"} { lappend names $name sky130_fd_pr__cap_mim_m3_1 $terms }
    }
    # wiring between filter nets, and the filter's own devices
    set devices {}
    foreach line [spice_lines lowpass_filter_flat.spice] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words name a b value
        if {[string match C* $name] && $a in $nets && $b in $nets && $a ne $b} {
            set pair [lsort [list $a $b]]
            if {![info exists wire($pair)]} { set wire($pair) 0.0 }
            set wire($pair) [expr {$wire($pair) + [spice_number $value]}]
        } elseif {[string match X* $name] && [regexp {__(res|cap)} $line] && $a in $nets && $b in $nets} {
            if {[regexp {_1p41|l=23 w=22|l=30 w=30} $line]} continue
            lappend devices $line
        }
    }
    # less the OTA cell's own capacitance between its ports, for each instance
    set ota_lines [spice_lines ota.spice]
    set header [regexp -all -inline {\S+} [lindex [lsearch -inline -all -glob $ota_lines {.subckt ota *}] 0]]
    set ota_ports [lrange $header 2 end]
    set instances {}
    dict for {name part} $parts {
        lassign $part kind terms
        if {$kind ne "ota"} continue
        if {[llength $terms] != [llength $ota_ports]} { error "$name: [llength $terms] nets for [llength $ota_ports] ports" }
        lappend instances "$name [join $terms] ota"
        foreach port $ota_ports net $terms { set map($port) $net }
        foreach line $ota_lines {
            set words [regexp -all -inline {\S+} $line]
            lassign $words cname a b value
            if {![string match C* $cname] || $a ni $ota_ports || $b ni $ota_ports} continue
            set pair [lsort [list $map($a) $map($b)]]
            if {[lindex $pair 0] eq [lindex $pair 1]} continue
            if {![info exists wire($pair)]} { set wire($pair) 0.0 }
            set wire($pair) [expr {$wire($pair) - [spice_number $value]}]
        }
    }
    set text [schematic_names [join $devices \n] $names]
    set caps {}
    set k 0
    foreach pair [lsort [array names wire]] {
        if {$wire($pair) > 1e-18} { lappend caps [format "Cw%d %s %s %.4gf" [incr k] {*}$pair [expr {$wire($pair) * 1e15}]] }
    }
    set f [open lowpass_filter.spice w]
    puts $f [join [lrange $ota_lines 0 end] \n]
    puts $f ".subckt lowpass_filter [join $ports]"
    puts $f [join $instances \n]
    puts $f $text
    puts $f [join $caps \n]
    puts $f ".ends"
    close $f
    return [llength $caps]
}

load lowpass_filter
flatten lowpass_filter_flat
load lowpass_filter_flat
select top cell
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice -o lowpass_filter_flat.spice
set n [filter_netlist $parts $port_order]
puts [format "lowpass_filter: %.2f x %.2f um, %d wiring capacitances" [expr {$bw * 0.005}] [expr {$bh * 0.005}] $n]
quit -noprompt
