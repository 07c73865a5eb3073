# Drawing procedures shared by the layout scripts (Magic 8.3, sky130A).
# Coordinates are Magic internal units (0.005 um) unless a name ends in _um.

proc um {x} { return [expr {int(round($x * 200.0))}] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# a port label on metal, over the given rectangle
# (index from ::port_order when set, so the extracted .subckt keeps the schematic's order)
proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    if {[info exists ::port_order]} {
        port make [expr {[lsearch $::port_order $name] + 1}]
    } else {
        port make
    }
}

# rectangles of one layer in a saved .mag file
proc mag_rects {file layer} {
    set f [open $file]
    set section ""
    set rects {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {$section eq $layer && [lindex $line 0] eq "rect"} {
            lappend rects [lrange $line 1 4]
        }
    }
    close $f
    return $rects
}

# one kit device from Magic's generator, saved as a cell of its own
proc kit_cell {dev type p} {
    cellname create $dev
    load $dev
    sky130::${type}_draw $p
    property library sky130
    property gencell $type
    property parameters $p
    save $dev
}

# A kit device in a cell of its own, with its fingers strapped:
# gate contacts joined by metal1 bars and a metal1 column on the left,
# odd diffusion strips (drain) on a metal2 bar in the upper half,
# even strips (source) on a metal2 bar in the lower half,
# guard ring with metal1 on its bottom side.
# Returns a dict of the wrapper's geometry in internal units.
proc mos_unit {cell type w l nf} {
    set p [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf viagb 100]]
    set dev ${cell}_dev
    kit_cell $dev $type $p
    set magfile $dev.mag
    set diffc [concat [mag_rects $magfile ndiffc] [mag_rects $magfile pdiffc]]
    set pc [mag_rects $magfile polycont]
    set m1 [mag_rects $magfile metal1]
    set ring [concat [mag_rects $magfile psubdiffcont] [mag_rects $magfile nsubdiffcont]]
    select top cell
    set bb [box values]
    set hw [um [expr {$w / 2.0}]]

    # strip centres, left to right
    set xs {}
    foreach r $diffc { lappend xs [expr {([lindex $r 0] + [lindex $r 2]) / 2}] }
    set xs [lsort -integer -unique $xs]
    # gate pads, split top and bottom
    set top {}; set bot {}
    foreach r $pc {
        if {[lindex $r 1] > 0} { lappend top $r } else { lappend bot $r }
    }
    # ring metal1 on the bottom side
    set rlo 1e9; set rhi -1e9
    foreach r $m1 {
        if {[lindex $r 3] < [lindex [lindex $bot 0] 1] - 10} {
            set rlo [expr {min($rlo, [lindex $r 1])}]
            set rhi [expr {max($rhi, [lindex $r 3])}]
        }
    }

    cellname create $cell
    load $cell
    box values 0 0 0 0
    getcell $dev child 0 0 parent 0 0
    identify X0
    # gate bars over the pads, 6 units of metal1 beyond the contacts in y
    set colx2 [expr {[lindex $bb 0] - 60}]
    set colx1 [expr {$colx2 - 60}]
    set gy {}
    foreach side [list $top $bot] {
        if {[llength $side] == 0} continue
        set x1 1e9; set x2 -1e9
        foreach r $side {
            set x1 [expr {min($x1, [lindex $r 0] - 12)}]
            set x2 [expr {max($x2, [lindex $r 2] + 12)}]
        }
        set y1 [expr {[lindex [lindex $side 0] 1] - 6}]
        set y2 [expr {[lindex [lindex $side 0] 3] + 6}]
        paint_box metal1 $colx1 $y1 $x2 $y2
        lappend gy $y1 $y2
    }
    set gylo [tcl::mathfunc::min {*}$gy]
    set gyhi [tcl::mathfunc::max {*}$gy]
    paint_box metal1 $colx1 $gylo $colx2 $gyhi
    # drain and source bars
    set xlo [expr {[lindex $xs 0] - 40}]
    set xhi [expr {[lindex $xs end] + 40}]
    set dy1 30; set dy2 [expr {$hw - 6}]
    set sy1 [expr {-$hw + 6}]; set sy2 -30
    set i 0
    foreach x $xs {
        if {$i % 2} { set y1 $dy1; set y2 $dy2 } else { set y1 $sy1; set y2 $sy2 }
        paint_box metal1 [expr {$x - 26}] [expr {$y1 - 6}] [expr {$x + 26}] [expr {$y2 + 6}]
        paint_box via1 [expr {$x - 26}] $y1 [expr {$x + 26}] $y2
        incr i
    }
    paint_box metal2 $xlo $dy1 $xhi $dy2
    paint_box metal2 $xlo $sy1 $xhi $sy2
    save $cell
    return [dict create bbox [list $colx1 [lindex $bb 1] [lindex $bb 2] [lindex $bb 3]] \
        col [list $colx1 $colx2] gate [list $gylo $gyhi] \
        drain [list $xlo $dy1 $xhi $dy2] source [list $xlo $sy1 $xhi $sy2] \
        ring [list [lindex $bb 0] $rlo [lindex $bb 2] $rhi] strips $xs]
}

# flat copy for checks: DRC count and a flat SPICE netlist
proc flat_check {cell} {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    drc check
    drc catchup
    set n [drc listall count total]
    puts "DRC $cell: $n"
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] [lrange $boxes 0 2]" }
    extract all
    ext2spice lvs
    ext2spice -o ${cell}_flat.spice
}

# ---- rows of units joined through channels (used by the doublet) ----
# A unit is a cell with terminals; each terminal has an anchor (x y layer) from
# which a metal3 stub rises to the terminal's net track in the channel above
# the row. Tracks are metal4; nets that span rows meet on metal3 trunks at the
# left of the rows.

proc bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# MOS unit: terminals D G S B
proc unit_mos {cell type w l nf} {
    set g [mos_unit $cell $type $w $l $nf]
    lassign [dict get $g bbox] bx1 by1 bx2 by2
    lassign [dict get $g col] cx1 cx2
    lassign [dict get $g gate] gy1 gy2
    lassign [dict get $g drain] dx1 dy1 dx2 dy2
    lassign [dict get $g source] sx1 sy1 sx2 sy2
    lassign [dict get $g ring] rx1 ry1 rx2 ry2
    set xd [expr {$dx1 + 40}]
    set xs [expr {$xd + 160}]
    set xb [expr {max($rx2 - 200, $xs + 160)}]
    load $cell
    # bars long enough for both anchors; ring side widened for a via
    paint_box metal2 $dx1 $dy1 [expr {max($dx2, $xs + 40)}] $dy2
    paint_box metal2 $sx1 $sy1 [expr {max($sx2, $xs + 40)}] $sy2
    set yb [expr {($ry1 + $ry2) / 2}]
    set u [dict create cell $cell bbox [list $bx1 $by1 $bx2 $by2] well [string match *pfet* $type] \
        terms [dict create \
            G [list [expr {($cx1 + $cx2) / 2}] [expr {$gy2 - 32}] metal1] \
            D [list $xd [expr {($dy1 + $dy2) / 2}] metal2] \
            S [list $xs [expr {($sy1 + $sy2) / 2}] metal2] \
            B [list $xb $yb metal1]]]
    # one finger too narrow for the bars: a via on each strip's middle instead
    if {[um [expr {$w / 2.0}]] - 36 < 52} {
        if {$nf != 1} { error "$cell: $nf fingers $w wide" }
        box values -100000 -100000 100000 100000
        erase via1
        erase metal2
        lassign [dict get $g strips] xsrc xdrn
        set h [expr {max(32, [um [expr {$w / 2.0}]])}]
        foreach x [list $xsrc $xdrn] {
            paint_box metal1 [expr {$x - 30}] -$h [expr {$x + 30}] $h
            paint_box via1 [expr {$x - 26}] -26 [expr {$x + 26}] 26
        }
        set xb [expr {($xsrc + $xdrn) / 2}]
        dict set u terms D [list $xdrn 0 metal2]
        dict set u terms S [list $xsrc 0 metal2]
        dict set u terms B [list $xb $yb metal1]
    }
    # a unit narrower than its three anchors: a metal1 tab carries the ring out to the bulk anchor
    set ring [lmap r [mag_rects ${cell}_dev.mag metal1] {
        if {[lindex $r 1] > $yb + 30 || [lindex $r 3] < $yb - 30} continue
        set r
    }]
    lassign [bbox_of $ring] - tab1 ringx tab2
    if {$xb + 30 > $ringx} {
        paint_box metal1 [expr {$ringx - 60}] $tab1 [expr {$xb + 30}] $tab2
        dict set u bbox [list $bx1 $by1 [expr {max($bx2, $xb + 40)}] $by2]
    }
    save $cell
    return $u
}

# res_high_po unit, turned to lie along x: terminals A (left end) and Z (right end)
proc unit_res {cell w l} {
    set type [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
    set type sky130_fd_pr__res_high_po_$type
    set p [dict merge [sky130::${type}_defaults] [list w $w l $l]]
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

# MIM unit: terminals T (top plate, metal4 tab up to a via3) and M (bottom plate metal3)
proc unit_mim {cell w l} {
    set type sky130_fd_pr__cap_mim_m3_1
    set p [dict merge [sky130::${type}_defaults] [list w $w l $l]]
    set dev ${cell}_dev
    kit_cell $dev $type $p
    set m3 [bbox_of [mag_rects $dev.mag metal3]]
    set cm [bbox_of [mag_rects $dev.mag mimcap]]
    lassign $m3 mx1 my1 mx2 my2
    lassign $cm cx1 cy1 cx2 cy2
    cellname create $cell
    load $cell
    box values 0 0 0 0
    getcell $dev child 0 0 parent 0 0
    set xt [expr {$cx1 + 300}]
    set yt [expr {$cy2 + 340}]
    paint_box metal4 [expr {$xt - 50}] [expr {$cy2 - 200}] [expr {$xt + 50}] [expr {$yt + 50}]
    paint_box via3 [expr {$xt - 32}] [expr {$yt - 32}] [expr {$xt + 32}] [expr {$yt + 32}]
    paint_box metal3 [expr {$xt - 45}] [expr {$yt - 45}] [expr {$xt + 45}] [expr {$yt + 45}]
    set xm [expr {$cx2 - 600}]
    save $cell
    return [dict create cell $cell bbox [list [expr {$mx1 - 300}] $my1 [expr {$mx2 + 300}] [expr {$yt + 60}]] well 0 \
        terms [dict create T [list $xt $yt metal3] M [list $xm [expr {$my2 - 60}] metal3]]]
}

# via stack from an anchor's layer up to metal3
proc stack_to_m3 {x y layer} {
    if {$layer eq "metal1"} {
        paint_box metal1 [expr {$x - 30}] [expr {$y - 32}] [expr {$x + 30}] [expr {$y + 32}]
        paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
        set layer metal2
    }
    if {$layer eq "metal2"} {
        paint_box metal2 [expr {$x - 40}] [expr {$y - 30}] [expr {$x + 40}] [expr {$y + 30}]
        paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
        paint_box metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    }
}
proc via3_at {x y} {
    paint_box via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    paint_box metal3 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
    paint_box metal4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
}

# Place one row at bottom y0, left edge x0. items: {name unit nets} with unit a
# dict from unit_* and nets a dict terminal -> net. Returns the top of the channel.
# Records tracks in ::tracks(net) as {y x1 x2} lists for the trunks.
set ::track_pitch 160
proc place_row {items x0 y0 gap} {
    set x $x0
    set stubs {}
    set top -1e9
    set wells {}
    foreach item $items {
        lassign $item name u nets
        lassign [dict get $u bbox] bx1 by1 bx2 by2
        if {$name eq "-"} { set x [expr {$x + $bx2 - $bx1 + $gap}]; continue }
        set ox [expr {$x - $bx1}]
        set oy [expr {$y0 - $by1}]
        box values 0 0 0 0
        getcell [dict get $u cell] child 0 0 parent $ox $oy
        identify $name
        if {[dict get $u well]} { lappend wells [list [expr {$x - 40}] [expr {$y0 - 40}] [expr {$x + $bx2 - $bx1 + 40}] [expr {$y0 + $by2 - $by1 + 40}]] }
        dict for {t net} $nets {
            lassign [dict get $u terms $t] ax ay layer
            lappend stubs [list $net [expr {$ox + $ax}] [expr {$oy + $ay}] $layer]
        }
        set top [expr {max($top, $y0 + $by2 - $by1)}]
        set x [expr {$x + $bx2 - $bx1 + $gap}]
    }
    if {[llength $wells]} { paint_box nwell {*}[bbox_of $wells] }
    # one track per net, in order of first use
    set nets {}
    foreach s $stubs { if {[lindex $s 0] ni $nets} { lappend nets [lindex $s 0] } }
    set ybase [expr {$top + 300}]
    set i 0
    foreach net $nets {
        set ty($net) [expr {$ybase + $i * $::track_pitch}]
        set tx1($net) 1e9; set tx2($net) -1e9
        incr i
    }
    foreach s $stubs {
        lassign $s net sx sy layer
        stack_to_m3 $sx $sy $layer
        paint_box metal3 [expr {$sx - 40}] $sy [expr {$sx + 40}] $ty($net)
        via3_at $sx $ty($net)
        set tx1($net) [expr {min($tx1($net), $sx)}]
        set tx2($net) [expr {max($tx2($net), $sx)}]
    }
    foreach net $nets {
        lappend ::tracks($net) [list $ty($net) $tx1($net) $tx2($net)]
    }
    return [expr {$ybase + [llength $nets] * $::track_pitch + 200}]
}

# metal3 trunks at the left, one per net that has tracks in more than one row;
# tracks run on to their trunk. Ports get a label on the trunk or the track.
proc trunks {xright ports} {
    set x $xright
    foreach net [lsort [array names ::tracks]] {
        set ts $::tracks($net)
        if {[llength $ts] > 1} {
            set x [expr {$x - $::track_pitch}]
            set ylo 1e9; set yhi -1e9
            foreach t $ts {
                lassign $t y x1 x2
                paint_box metal4 [expr {$x - 50}] [expr {$y - 40}] $x2 [expr {$y + 40}]
                via3_at $x $y
                set ylo [expr {min($ylo, $y)}]; set yhi [expr {max($yhi, $y)}]
            }
            paint_box metal3 [expr {$x - 40}] $ylo [expr {$x + 40}] $yhi
            set lab [list metal3 [expr {$x - 40}] $ylo [expr {$x + 40}] [expr {$ylo + 80}]]
        } else {
            lassign [lindex $ts 0] y x1 x2
            paint_box metal4 $x1 [expr {$y - 40}] $x2 [expr {$y + 40}]
            set lab [list metal4 $x1 [expr {$y - 40}] [expr {$x1 + 80}] [expr {$y + 40}]]
        }
        if {$net in $ports} {
            port_label $net {*}$lab
        } else {
            box values {*}[lrange $lab 1 end]
            label $net c [lindex $lab 0]
        }
    }
}

# extracted netlist with parallel fingers merged into one device with M, and
# every wiring capacitance: the same circuit in far fewer devices to simulate.
# names: {NAME model {D G S B}} (MOS) or {NAME model {A Z}} (resistor, MIM) per
# schematic device; each merged device takes its schematic name (drain and
# source in the schematic's order), so benches probe the same paths as on the
# schematic. Shorted dummies become XDUMMY1, 2...; any other device with no
# match keeps its number and is reported; parts of one device that do not
# merge (the MIM units) get _1, _2 after the name.
proc merged_netlist {cell {names {}}} {
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract all
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice merge none
    ext2spice -o ${cell}_fingers.spice
    ext2spice merge aggressive
    ext2spice -o ${cell}_flat.spice
    set f [open ${cell}_fingers.spice]
    set fingers [read $f]
    close $f
    set f [open ${cell}_flat.spice]
    set text [string map [list "${cell}_flat " "$cell "] [read $f]]
    close $f
    # Magic's merge keeps one finger's areas, whatever the others have
    set text [finger_sums $text $fingers]
    if {[llength $names]} { set text [schematic_names $text $names] }
    set f [open $cell.spice w]
    puts -nonewline $f $text
    close $f
}

# a number as ext2spice writes it, with its scale suffix
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} { return [expr {double($value)}] }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# a MOS line of an extracted netlist as {d g s b}, model and parameters by
# lower-case name; any other line gives an empty list
proc mos_line {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match X* [lindex $words 0]]} { return {} }
    set m [lsearch -glob $words *__*]
    if {$m != 5 || ![string match *fet* [lindex $words $m]]} { return {} }
    set params {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([^=]+)=(.+)$} $word -> key value]} { error "no parameter: $word in $line" }
        dict set params [string tolower $key] $value
    }
    foreach key {ad as pd ps w l} {
        if {![dict exists $params $key]} { error "no $key in $line" }
    }
    return [list [lrange $words 1 4] [lindex $words 5] $params]
}

# merged device or finger: model, length, gate, bulk and both channel nets;
# its terminals by net, or by side where both are one net
proc mos_key {nodes model params} {
    lassign $nodes d g s b
    set key [list $model [spice_number [dict get $params l]] $g $b [lsort [list $d $s]]]
    if {$d eq $s} { return [list $key {drain source}] }
    return [list $key [list $d $s]]
}

# Each merged MOS device's ad, as, pd and ps become the sums over its fingers
# in the unmerged extraction, divided by its m: ngspice passes m on to the
# model, which multiplies them again.
proc finger_sums {merged fingers} {
    foreach line [split $fingers \n] {
        set mos [mos_line $line]
        if {$mos eq ""} continue
        lassign $mos nodes model params
        lassign [mos_key $nodes $model $params] key sides
        if {![info exists width($key)]} {
            set width($key) 0.0
            foreach side $sides { set sum($key,$side,a) 0.0; set sum($key,$side,p) 0.0 }
        }
        set width($key) [expr {$width($key) + [spice_number [dict get $params w]]}]
        foreach side $sides area {ad as} perimeter {pd ps} {
            set sum($key,$side,a) [expr {$sum($key,$side,a) + [spice_number [dict get $params $area]]}]
            set sum($key,$side,p) [expr {$sum($key,$side,p) + [spice_number [dict get $params $perimeter]]}]
        }
    }
    set out {}
    foreach line [split $merged \n] {
        set mos [mos_line $line]
        if {$mos eq ""} { lappend out $line; continue }
        lassign $mos nodes model params
        lassign [mos_key $nodes $model $params] key sides
        if {![info exists width($key)]} { error "no fingers for $line" }
        if {[info exists done($key)]} { error "second merged device for $line" }
        set done($key) 1
        set count 1.0
        if {[dict exists $params m]} { set count [spice_number [dict get $params m]] }
        set total [expr {[spice_number [dict get $params w]] * $count}]
        if {abs($total - $width($key)) > 1e-6 * $width($key)} {
            error "fingers $width($key) wide for $total in $line"
        }
        foreach side $sides area {ad as} perimeter {pd ps} {
            set line [regsub -nocase " $area=\\S+" $line " $area=[format %.7g [expr {$sum($key,$side,a) / $count}]]"]
            set line [regsub -nocase " $perimeter=\\S+" $line " $perimeter=[format %.7g [expr {$sum($key,$side,p) / $count}]]"]
        }
        lappend out $line
    }
    foreach key [array names width] {
        if {![info exists done($key)]} { error "no merged device for fingers $key" }
    }
    return [join $out \n]
}

proc schematic_names {text names} {
    set out {}
    array set used {}
    set unnamed 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match {X[0-9]*} [lindex $words 0]]} { lappend out $line; continue }
        # nodes run up to the model, the first word with a double underscore
        set m [lsearch -glob $words *__*]
        set model [lindex $words $m]
        set nodes [lrange $words 1 [expr {$m - 1}]]
        set params [lrange $words [expr {$m + 1}] end]
        set found ""
        foreach {name kind terms} $names {
            if {![string match ${kind}* $model]} continue
            if {[llength $terms] == 4} {
                lassign $nodes d g s b
                lassign $terms td tg ts tb
                if {$g ne $tg || $b ne $tb} continue
                if {$d eq $td && $s eq $ts} { set found $name; break }
                if {$d eq $ts && $s eq $td} {
                    # the schematic's drain first, with its areas
                    set nodes [list $s $g $d $b]
                    set params [string map {ad= AS= as= AD= pd= PS= ps= PD=} $params]
                    set params [string tolower $params]
                    set found $name; break
                }
            } elseif {[lsort [lrange $nodes 0 1]] eq [lsort $terms]} {
                set found $name; break
            }
        }
        if {$found eq "" && [lsort -unique $nodes] eq [list VSS]} {
            set unique XDUMMY[incr unnamed]
        } elseif {$found eq ""} {
            set unique [lindex $words 0]
            puts "merged_netlist: no schematic device for $line"
        } elseif {[info exists used($found)]} {
            set unique X${found}_[incr used($found)]
        } else {
            set used($found) 0
            set unique X$found
        }
        # m copies share one mismatch draw; the kit scales the draw by its mult
        if {[string match *fet* $model] && [regexp -nocase {(?:^| )m=(\S+)} $params -> count] && ![string match -nocase *mult=* $params]} {
            lappend params mult=$count
        }
        lappend out [join [list $unique {*}$nodes $model {*}$params]]
    }
    # a device in more than one part would hide all but one from a probe
    foreach name [array names used] {
        if {$used($name) && [string match M* $name]} { puts "merged_netlist: $name is in [expr {$used($name) + 1}] parts" }
    }
    return [join $out \n]
}

# ---- arrays of units from a device table (doublet and the blocks after it) ----
# devices: {NAME type W L nf per {D G S B}}, type a key of ::kit_types, per the
# fingers in one unit. Fills the globals devunit, count and nets by device name.
set ::kit_types {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}
proc device_units {prefix devices} {
    global devunit count nets
    foreach {name type w l nf per terms} $devices {
        set key ${type}_[expr {double($w) / $nf}]_${l}_$per
        set key [string map {. p} $key]
        if {![info exists ::unit($key)]} {
            set ::unit($key) [unit_mos ${prefix}_$key [dict get $::kit_types $type] [expr {double($w) / $nf}] $l $per]
        }
        set devunit($name) $::unit($key)
        set count($name) [expr {$nf / $per}]
        if {$nf % $per} { error "$name: nf $nf is no multiple of $per" }
        set nets($name) [dict create D [lindex $terms 0] G [lindex $terms 1] S [lindex $terms 2] B [lindex $terms 3]]
    }
}

# The device_units table of a schematic's MOS devices (netlist_devices): m
# copies become more fingers, and each finger's width is rounded to 0.01 um,
# since the generator centres each finger on the grid. per: fingers per unit
# by device name, for every device.
proc schematic_table {schematic per} {
    set kinds [dict create {*}[lreverse $::kit_types]]
    if {[lsort [dict keys $schematic]] ne [lsort [dict keys $per]]} {
        error "fingers per unit for [lsort [dict keys $per]], schematic has [lsort [dict keys $schematic]]"
    }
    set table {}
    dict for {name dev} $schematic {
        lassign $dev model d g s b w l nf m
        set fw [expr {round(100.0 * $w / $nf) / 100.0}]
        if {abs($fw * $nf - $w) > 0.002 * $w} { error "$name: finger $fw um for W $w nf $nf" }
        set fingers [expr {$nf * $m}]
        lappend table $name [dict get $kinds $model] [expr {$fw * $fingers}] $l $fingers [dict get $per $name] [list $d $g $s $b]
    }
    return $table
}

proc items {name {n ""}} {
    global devunit count nets
    if {$n eq ""} { set n $count($name) }
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [list ${name}_$i $devunit($name) $nets($name)] }
    return $out
}

# Common centroid over R rows of K places: each place and its point mirror
# hold the same device, so every device's centroid is the array's centre.
# Places are handed out in the order of the largest share still owed.
proc centroid {R K names} {
    global count devunit nets
    set total [expr {$R * $K}]
    set half [expr {$total / 2}]
    foreach n $names {
        if {$count($n) % 2} { error "centroid: $n has $count($n) units, no pair for the last" }
        set owed($n) [expr {$count($n) / 2}]; set full($n) $owed($n); set used($n) 0
    }
    set places [lrepeat $total -]
    for {set p 0} {$p < $half} {incr p} {
        # where rows would repeat, ties go round the names in an order that turns with each row
        set r [expr {$K % [llength $names] ? 0 : $p / $K}]
        set order [concat [lrange $names [expr {$r % [llength $names]}] end] [lrange $names 0 [expr {$r % [llength $names] - 1}]]]
        set best ""; set bestf -1
        foreach n $order {
            if {$owed($n) == 0} continue
            set f [expr {double($owed($n)) / $full($n)}]
            if {$f > $bestf} { set best $n; set bestf $f }
        }
        if {$best eq ""} continue
        incr owed($best) -1
        lset places $p $best
        lset places [expr {$total - 1 - $p}] $best
    }
    puts "centroid $names: [join [lmap r [lsearch -all [lrepeat $R x] x] {lrange $places [expr {$r * $K}] [expr {$r * $K + $K - 1}]}] { / }]"
    set rows {}
    for {set r 0} {$r < $R} {incr r} {
        set row {}
        for {set k 0} {$k < $K} {incr k} {
            set n [lindex $places [expr {$r * $K + $k}]]
            if {$n eq "-"} {
                lappend row [list - $devunit([lindex $names 0]) {}]
            } else {
                lappend row [list ${n}_[incr used($n)] $devunit($n) $nets($n)]
            }
        }
        lappend rows $row
    }
    return $rows
}


# MOS devices of a schematic netlist: name -> {model D G S B W L nf m}
proc netlist_devices {file} {
    set f [open $file]
    set text [string map {"\n+" " "} [read $f]]
    close $f
    set devices [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^X(M\S+)} [lindex $words 0] -> name]} continue
        lassign [lrange $words 1 5] d g s b model
        if {![string match *fet* $model]} continue
        foreach key {W L nf} {
            if {![regexp "(?:^| )$key=(\[0-9.e+-\]+)" $line -> value($key)]} { error "$name: no $key" }
        }
        set m 1
        regexp {(?:^| )m=([0-9]+)} $line -> m
        dict set devices $name [list $model $d $g $s $b $value(W) $value(L) $value(nf) $m]
    }
    return $devices
}
