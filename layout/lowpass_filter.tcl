# lowpass_filter: the two OTAs of build/layout/ota.mag (x1 mirrored at the
# left, x2 at the right), their resistors and the four integrating capacitors
# of build/xschem/lowpass_filter.spice. Every net runs on a metal4 bus line
# below the OTAs; OTA pins drop onto it on metal3 in the middle, resistors rise
# to it from a row under the bus, the capacitor array's trunks at its sides.
# The P half lies left of the vertical axis, the N half its mirror image.
# Run from the project root after layout/ota.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lowpass_filter.tcl
# It writes build/layout/lowpass_filter.gds and lowpass_filter.spice: the OTA
# cell's own extraction as .subckt ota, then the filter with x1 and x2, the
# resistors and capacitors under their schematic names and its wiring.

# resistors from the middle out, P half; the N half takes the mirror
set resistor_order {RQ1 RF1 R21 RI1}
set mirror {RQ1 RQ2 RF1 RF2 R21 R22 RI1 RI2}
# nets whose capacitor-array trunk stands at the left; the rest at the right
set left_nets {INP A1N O1P A2N OUTN VSS}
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

# a metal3 drop from (x y) to the net's bus line
proc drop {net x y} {
    global line reach
    paint_box metal3 [expr {$x - 40}] [expr {min($y, $line($net))}] [expr {$x + 40}] [expr {max($y, $line($net))}]
    via3_at $x $line($net)
    lappend reach($net) $x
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

# capacitor array: common centroid, a ring of dummies
set caps [lsort [lmap {name part} $parts {if {[lindex $part 0] ne "mim"} continue; set name}]]
foreach name $caps {
    lassign [dict get $parts $name] - terms w l m
    set devunit($name) $partunit($name)
    set count($name) $m
    set nets($name) [dict create T [lindex $terms 0] M [lindex $terms 1]]
}
set cu $devunit([lindex $caps 0])
lassign [dict get $cu bbox] cx1 cy1 cx2 cy2
set dummy [list $cu [dict create T VSS M VSS]]
set crows [centroid 4 6 $caps]
set k 0
set drow [lmap i {0 1 2 3 4 5 6 7} {list dummy_[incr k] {*}$dummy}]
set rows [list $drow]
foreach row $crows {
    lappend rows [concat [list [list dummy_[incr k] {*}$dummy]] $row [list [list dummy_[incr k] {*}$dummy]]]
}
lappend rows [lmap i {0 1 2 3 4 5 6 7} {list dummy_[incr k] {*}$dummy}]
set aw [expr {8 * ($cx2 - $cx1) + 7 * $gap}]
set ax1 [expr {-$aw / 2}]
set ax2 [expr {$ax1 + $aw}]
set y 0
foreach row $rows { set y [place_row $row $ax1 $y $gap] }

# resistor row, P half left of the axis, N half mirrored
set ry [expr {$y + 400}]
set rtop $ry
set rx [expr {4000}]
set placed {}
foreach name $resistor_order {
    set u $partunit($name)
    lassign [dict get $u bbox] bx1 by1 bx2 by2
    set rw [expr {$bx2 - $bx1}]
    set cy [expr {$ry - $by1}]
    set rtop [expr {max($rtop, $ry + $by2 - $by1)}]
    set cx [expr {$rx + $rw / 2}]
    set twin [dict get $mirror $name]
    lassign [lindex [dict get $parts $name] 1] n1 n2
    lassign [lindex [dict get $parts $twin] 1] t1 t2
    foreach {id x a z} [list $name [expr {-$cx}] $n1 $n2  $twin $cx $t2 $t1] {
        box values 0 0 0 0
        getcell [dict get $u cell] child 0 0 parent $x $cy
        identify $id
        lappend placed [list $u $x $cy [dict create A $a Z $z]]
    }
    set rx [expr {$rx + $rw + $gap}]
}
if {$rx + 400 > $ax2} { error "resistor row ([expr {$rx * 0.005}] um) wider than the capacitor array" }

# bus lines above the resistors, OTAs above the bus
set busnets {VSS VDD IB1 IB2 VCMF CM1 CM2 INP INN A1P A1N O1P O1N A2P A2N OUTP OUTN}
set ly [expr {$rtop + 400}]
foreach net $busnets {
    set line($net) $ly
    set reach($net) {}
    incr ly 160
}
set obottom [expr {$ly + 300}]
set g 1000
# x2: its left edge at +g; x1: mirrored, its right edge at -g
set X2 [expr {$g - $ox1}]
set X1 [expr {$ox1 - $g}]
set OY [expr {$obottom - $oy1}]
foreach {inst orient X} [list x1 h $X1 x2 0 $X2] {
    box values 0 0 0 0
    getcell ota $orient child 0 0 parent $X $OY
    identify $inst
    lassign [dict get $parts $inst] - instnets
    foreach port $ota_ports net $instnets {
        lassign [dict get $pins $port] layer px1 py1 px2 py2
        set px [expr {($px1 + $px2) / 2}]
        set x [expr {$orient eq "h" ? $X - $px : $X + $px}]
        drop $net $x [expr {$OY + $py2}]
    }
}

# resistor ends up to the bus
foreach p $placed {
    lassign $p u x cy ends
    dict for {t net} $ends {
        lassign [dict get $u terms $t] ax ay layer
        set sx [expr {$x + $ax}]
        set sy [expr {$cy + $ay}]
        stack_to_m3 $sx $sy $layer
        drop $net $sx $sy
    }
}

# capacitor array trunks at its sides, up to the bus
set xl [expr {$ax1 - 300}]
set xr [expr {$ax2 + 300}]
foreach net [lsort [array names ::tracks]] {
    if {$net in $left_nets} {
        set x $xl; set xl [expr {$xl - $::track_pitch}]
    } else {
        set x $xr; set xr [expr {$xr + $::track_pitch}]
    }
    set ylo 1e9
    foreach t $::tracks($net) {
        lassign $t ty tx1 tx2
        paint_box metal4 [expr {min($tx1, $x) - 50}] [expr {$ty - 40}] [expr {max($tx2, $x) + 50}] [expr {$ty + 40}]
        via3_at $x $ty
        set ylo [expr {min($ylo, $ty)}]
    }
    drop $net $x $ylo
}

# bus lines and port labels
foreach net $busnets {
    if {![llength $reach($net)]} { error "bus line $net reaches nothing" }
    set x1 [expr {[tcl::mathfunc::min {*}$reach($net)] - 50}]
    set x2 [expr {[tcl::mathfunc::max {*}$reach($net)] + 50}]
    paint_box metal4 $x1 [expr {$line($net) - 40}] $x2 [expr {$line($net) + 40}]
    if {$net in $port_order} {
        port_label $net metal4 $x1 [expr {$line($net) - 40}] [expr {$x1 + 80}] [expr {$line($net) + 40}]
    } else {
        box values $x1 [expr {$line($net) - 40}] [expr {$x1 + 80}] [expr {$line($net) + 40}]
        label $net c metal4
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
