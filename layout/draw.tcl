# Drawing procedures shared by the layout scripts (Magic 8.3, sky130A).
# Coordinates are Magic internal units (0.005 um) unless a name ends in _um.

proc um {x} { return [expr {int(round($x * 200.0))}] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# a port label on metal, over the given rectangle
proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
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

# A kit device in a cell of its own, with its fingers strapped:
# gate contacts joined by metal1 bars and a metal1 column on the left,
# odd diffusion strips (drain) on a metal2 bar in the upper half,
# even strips (source) on a metal2 bar in the lower half,
# guard ring with metal1 on its bottom side.
# Returns a dict of the wrapper's geometry in internal units.
proc mos_unit {cell type w l nf} {
    set p [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf viagb 100]]
    set dev ${cell}_dev
    cellname create $dev
    load $dev
    sky130::${type}_draw $p
    property library sky130
    property gencell $type
    property parameters $p
    save $dev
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
    set padlo [expr {min([lindex [lindex $bot 0] 1], [lindex [lindex $top 0] 1]) }]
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
    set dy1 20; set dy2 [expr {$hw - 6}]
    set sy1 [expr {-$hw + 6}]; set sy2 -20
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
