# lo_buffer: the two inverter chains of build/xschem/lo_buffer.spice, LON to GP
# above the axis and LOP to GN its mirror image below, so that GP and GN see
# the same wires and junctions. Stages run left to right, each a column of an
# nfet beside the axis and a pfet above it; VSS on the axis, VDD at the top and
# bottom edges, joined by a metal3 strap at the left. Gates meet on a metal1
# column at each stage's left, outputs on a metal2 strap across the stage and a
# metal2 link to the next stage; GP and GN leave on metal2 at the right edge,
# the quad's side. The cross-coupled inverters stand in a column of their own
# after the stage that drives their gates, the upper one with its gate on the
# upper chain; each one's drains reach the other half's link on a metal3 strap.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lo_buffer.tcl
# It writes build/layout/lo_buffer.gds and lo_buffer.spice, the extraction
# with the devices under their schematic names.

source layout/draw.tcl
set port_order {LOP LON GP GN VDD VSS}


# stages from an input to an output port: one pfet and one nfet on each gate net
proc chain {devices input output} {
    set stages {}
    set net $input
    while {$net ne $output} {
        set p ""; set n ""
        dict for {name dev} $devices {
            if {[lindex $dev 2] ne $net} continue
            if {[string match *pfet* [lindex $dev 0]]} { lappend p $name } else { lappend n $name }
        }
        if {[llength $p] != 1 || [llength $n] != 1} { error "net $net: pfets {$p} nfets {$n}, expected one each" }
        set out [lindex [dict get $devices $p] 1]
        if {[lindex [dict get $devices $n] 1] ne $out} { error "$p and $n drive different nets" }
        lappend stages [list $p $n]
        set net $out
        if {[llength $stages] > 20} { error "no path from $input to $output" }
    }
    return $stages
}

set devices [netlist_devices build/xschem/lo_buffer.spice]
# cross-coupled: the gate on a net whose driver has this device's drain as its gate
set cross [dict filter $devices script {name dev} {
    set found 0
    dict for {other odev} $devices {
        if {[lindex $odev 1] eq [lindex $dev 2] && [lindex $odev 2] eq [lindex $dev 1]} { set found 1 }
    }
    set found
}]
set chains [dict filter $devices script {name dev} {expr {![dict exists $cross $name]}}]
set upper [chain $chains LON GP]
set lower [chain $chains LOP GN]

# columns left to right: key, upper {pfet nfet}, lower {pfet nfet}
set columns {}
set gates [lmap dev [dict values $cross] {lindex $dev 2}]
set k 0
foreach a $upper b $lower {
    lappend columns [list [incr k] $a $b]
    set net [lindex [dict get $devices [lindex $a 0]] 1]
    set mirror [lindex [dict get $devices [lindex $b 0]] 1]
    if {$net in $gates} {
        lappend columns [list cross {*}[chain $cross $net $mirror] {*}[chain $cross $mirror $net]]
    }
}
set stages $k
set placed [concat {*}[lmap column $columns {concat {*}[lrange $column 1 2]}]]
if {[llength $placed] != [dict size $devices]} {
    error "devices off the chains: [lmap name [dict keys $devices] {if {$name in $placed} continue; set name}]"
}
foreach column $columns {
    lassign $column - a b
    foreach x $a y $b {
        if {[lrange [dict get $devices $x] 5 7] ne [lrange [dict get $devices $y] 5 7]} {
            error "$x and $y differ in size: the halves must be twins"
        }
    }
}
set keys [lmap column $columns {lindex $column 0}]

file mkdir build/layout
cd build/layout
snap internal

# one unit per column and type, fingers strapped
foreach column $columns {
    lassign $column k a
    foreach name $a {
        lassign [dict get $devices $name] model - - - - w l nf
        set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
        set unit($k,$kind) [mos_unit lo_buffer_${kind}$k $model [expr {double($w) / $nf}] $l $nf]
    }
}

# mirror about y = 0: each rectangle painted above and below
proc twin {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}
proc via1_at {x y} {
    twin via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    twin metal1 [expr {$x - 30}] [expr {$y - 32}] [expr {$x + 30}] [expr {$y + 32}]
    twin metal2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
}

# rows: nfet rings 0.5 um apart on the axis, pfets a 1.5 um gap above the nfets
set axis 50
set gap 300
set ntop -1e9
foreach k $keys {
    lassign [dict get $unit($k,n) bbox] - by1 - by2
    set yn($k) [expr {$axis - $by1}]
    set ntop [expr {max($ntop, $yn($k) + $by2)}]
}
# pfets turned over (source and ring at the top), their tops in line
set height 0
foreach k $keys {
    lassign [dict get $unit($k,p) bbox] - by1 - by2
    set height [expr {max($height, $by2 - $by1)}]
}
set ptop [expr {$ntop + $gap + $height}]
foreach k $keys {
    set yp($k) [expr {$ptop + [lindex [dict get $unit($k,p) bbox] 1]}]
}
set ylink [expr {$ntop + $gap / 2}]

cellname create lo_buffer
load lo_buffer
box values 0 0 0 0
set x 0
set wells {}
foreach column $columns {
    lassign $column k a b
    lassign $a pname nname
    lassign $b pmirror nmirror
    set xs($k) $x
    set width 0
    foreach kind {n p} {
        lassign [dict get $unit($k,$kind) bbox] bx1 - bx2
        set xo($k,$kind) [expr {$x - $bx1}]
        set width [expr {max($width, $bx2 - $bx1)}]
    }
    getcell lo_buffer_n$k child 0 0 parent $xo($k,n) $yn($k)
    identify $nname
    getcell lo_buffer_n$k v child 0 0 parent $xo($k,n) [expr {-$yn($k)}]
    identify $nmirror
    getcell lo_buffer_p$k v child 0 0 parent $xo($k,p) $yp($k)
    identify $pname
    getcell lo_buffer_p$k child 0 0 parent $xo($k,p) [expr {-$yp($k)}]
    identify $pmirror
    lassign [dict get $unit($k,p) bbox] bx1 by1 bx2 by2
    lappend wells [list [expr {$xo($k,p) + $bx1 + 120}] [expr {$yp($k) - $by2}] [expr {$xo($k,p) + $bx2}] [expr {$yp($k) - $by1}]]
    # outputs from the drains' left end
    set ox($k) [expr {max($xo($k,n) + [lindex [dict get $unit($k,n) drain] 0], $xo($k,p) + [lindex [dict get $unit($k,p) drain] 0])}]
    # room for the latch's two straps
    if {$k eq "cross"} { set width [expr {max($width, $ox($k) + 240 - $x)}] }
    set x [expr {$x + $width + 200}]
}
set xright [expr {$x - 200 + 300}]
set xleft -500
lassign [bbox_of $wells] wx1 wy1 wx2 wy2
twin nwell $wx1 $wy1 $wx2 $wy2

# supplies: metal2 over each ring's metal side, stubs from the sources
set vss_hi 0
set vdd_lo 1e9
set vdd_hi 0
foreach k $keys {
    foreach kind {n p} {
        set u $unit($k,$kind)
        lassign [dict get $u ring] rx1 ry1 rx2 ry2
        lassign [dict get $u source] sx1 sy1 sx2 sy2
        set x0 $xo($k,$kind)
        # nfet as drawn, pfet turned over
        if {$kind eq "n"} { set s 1; set y0 $yn($k) } else { set s -1; set y0 $yp($k) }
        set r1 [expr {$y0 + $s * ($ry1 - 9)}]
        set r2 [expr {$y0 + $s * ($ry2 + 9)}]
        twin metal1 [expr {$x0 + $rx1 + 50}] $r1 [expr {$x0 + $rx2 - 50}] $r2
        twin via1 [expr {$x0 + $rx1 + 56}] [expr {$y0 + $s * ($ry1 - 3)}] [expr {$x0 + $rx2 - 56}] [expr {$y0 + $s * ($ry2 + 3)}]
        set i 0
        foreach sx [dict get $u strips] {
            if {$i % 2 == 0} {
                twin metal2 [expr {$x0 + $sx - 26}] [expr {$y0 + $s * $sy2}] [expr {$x0 + $sx + 26}] [expr {$y0 + $s * ($ry1 - 9)}]
            }
            incr i
        }
        if {$kind eq "n"} {
            set vss_hi [expr {max($vss_hi, $r2)}]
        } else {
            set vdd_lo [expr {min($vdd_lo, $r2)}]
            set vdd_hi [expr {max($vdd_hi, $r1)}]
        }
    }
}
twin metal2 $xleft 0 $xright $vss_hi
# the VDD rails run 0.3 um past the rings, room for the vias at the left
set vdd_hi [expr {$vdd_hi + 60}]
twin metal2 $xleft $vdd_lo $xright $vdd_hi
port_label VSS metal2 $xleft 0 [expr {$xleft + 200}] $vss_hi
port_label VDD metal2 $xleft $vdd_lo [expr {$xleft + 200}] $vdd_hi
# VDD above and below joined at the left
set xv [expr {$xleft + 150}]
paint_box metal3 [expr {$xv - 100}] [expr {-$vdd_hi}] [expr {$xv + 100}] $vdd_hi
twin via2 [expr {$xv - 80}] [expr {$vdd_lo + 10}] [expr {$xv + 80}] [expr {$vdd_hi - 10}]

# gates and outputs
foreach k $keys {
    set n $unit($k,n); set p $unit($k,p)
    set xc [expr {$xs($k) + 30}]
    # gate columns joined across the gap
    twin metal1 $xs($k) [expr {$yn($k) + [lindex [dict get $n gate] 1]}] [expr {$xs($k) + 60}] [expr {$yp($k) - [lindex [dict get $p gate] 1]}]
    via1_at $xc $ylink
    if {$k == 1} {
        twin metal2 $xleft [expr {$ylink - 40}] $xc [expr {$ylink + 40}]
        port_label LON metal2 $xleft [expr {$ylink - 40}] [expr {$xleft + 80}] [expr {$ylink + 40}]
        port_label LOP metal2 $xleft [expr {-$ylink - 40}] [expr {$xleft + 80}] [expr {-$ylink + 40}]
    }
    lassign [dict get $n drain] - ndy1 - ndy2
    lassign [dict get $p drain] - pdy1 - pdy2
    set ox1 $ox($k)
    if {$k eq "cross"} {
        # drain bars on to both straps; the upper drains' strap at s1 runs down
        # to the lower link, the lower drains' at s2 up to the upper link
        set s1 [expr {$ox1 + 40}]
        set s2 [expr {$s1 + 160}]
        twin metal2 $ox1 [expr {$yn($k) + $ndy1}] [expr {$s2 + 40}] [expr {$yn($k) + $ndy2}]
        twin metal2 $ox1 [expr {$yp($k) - $pdy2}] [expr {$s2 + 40}] [expr {$yp($k) - $pdy1}]
        set ydn [expr {$yn($k) + ($ndy1 + $ndy2) / 2}]
        set ydp [expr {$yp($k) - ($pdy1 + $pdy2) / 2}]
        foreach s [list $s1 $s2] sign {1 -1} {
            paint_box metal3 [expr {$s - 40}] [expr {$sign * $ydp}] [expr {$s + 40}] [expr {-$sign * $ylink}]
            foreach y [list $ydn $ydp [expr {-$ylink}]] { stack_to_m3 $s [expr {$sign * $y}] metal2 }
        }
        continue
    }
    # output strap from the nfet's drains to the pfet's
    set ox2 [expr {$ox1 + 100}]
    twin metal2 $ox1 [expr {$yn($k) + $ndy1}] $ox2 [expr {$yp($k) - $pdy1}]
    # on to the next stage's gates, or to the port
    set xend [expr {$k < $stages ? $xs([expr {$k + 1}]) + 30 : $xright}]
    twin metal2 $ox1 [expr {$ylink - 40}] $xend [expr {$ylink + 40}]
    if {$k < $stages} {
        # inner nets under the schematic's names
        foreach chain [list $upper $lower] sign {1 -1} {
            set net [lindex [dict get $devices [lindex $chain $k-1 0]] 1]
            box values [expr {$ox1 + 150}] [expr {$sign * $ylink - 40}] [expr {$ox1 + 230}] [expr {$sign * $ylink + 40}]
            label $net c metal2
        }
    }
}
port_label GP metal2 [expr {$xright - 80}] [expr {$ylink - 40}] $xright [expr {$ylink + 40}]
port_label GN metal2 [expr {$xright - 80}] [expr {-$ylink - 40}] $xright [expr {-$ylink + 40}]

save lo_buffer
select top cell
lassign [box size] bw bh
set sizes {}
foreach column $columns {
    lassign $column k a
    lappend sizes "$k [join [lmap name $a {lassign [dict get $devices $name] - - - - - w l nf; format %s/%s/%s $w $l $nf}] " "]"
}
puts [format "lo_buffer: %d stages and %d cross-coupled inverters (W/L/nf %s), %.2f x %.2f um" $stages [expr {[dict size $cross] / 2}] [join $sizes ", "] [expr {$bw * 0.005}] [expr {$bh * 0.005}]]
gds write lo_buffer.gds
set names {}
dict for {name dev} $devices { lappend names $name [lindex $dev 0] [lrange $dev 1 4] }
merged_netlist lo_buffer $names
if {[info exists env(LAYOUT_CHECK)]} { flat_check lo_buffer }
quit -noprompt
