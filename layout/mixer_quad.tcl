# mixer_quad: cross-quad of four nfet_01v8 switches (build/xschem/mixer_quad.spice).
#   M1 (GP, QP-OUTP) top left      M3 (GN, QP-OUTN) top right
#   M4 (GN, QN-OUTP) bottom left   M2 (GP, QN-OUTN) bottom right
# Each phase sits on one diagonal. Drains: QP across the top row, QN across the
# bottom. Sources: OUTP on a metal3 column at the left, OUTN at the right.
# GP and GN run as a twisted metal2 pair in the middle channel between VSS
# shields on the guard rings. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_quad.tcl
# It writes build/layout/mixer_quad.gds and mixer_quad.spice, the extraction
# with the switches under their schematic names (benches probe M1 and M2).
# Sizes from the environment: QUAD_W, QUAD_NF, QUAD_L (um, each switch).

set W  [expr {[info exists env(QUAD_W)]  ? $env(QUAD_W)  : 24}]
set NF [expr {[info exists env(QUAD_NF)] ? $env(QUAD_NF) : 8}]
set L  [expr {[info exists env(QUAD_L)]  ? $env(QUAD_L)  : 0.15}]
source layout/draw.tcl
file mkdir build/layout
cd build/layout
snap internal
set g [mos_unit mixer_quad_switch sky130_fd_pr__nfet_01v8 [expr {double($W) / $NF}] $L $NF]
lassign [dict get $g bbox] bx1 by1 bx2 by2
lassign [dict get $g col] cx1 cx2
lassign [dict get $g drain] dx1 dy1 dx2 dy2
lassign [dict get $g source] sx1 sy1 sx2 sy2
lassign [dict get $g ring] rx1 ry1 rx2 ry2

# placement: unit origins at (+-xc, +-yc)
set xc [expr {$bx2 + 90}]
set yc [expr {-$by1 + 190}]
cellname create mixer_quad
load mixer_quad
box values 0 0 0 0
foreach {name orient x y} [list M1 0 -$xc $yc  M3 h $xc $yc  M4 v -$xc -$yc  M2 180 $xc -$yc] {
    getcell mixer_quad_switch $orient child 0 0 parent $x $y
    identify $name
}

# mirror helpers: a rectangle of the top-left unit placed for another unit
proc place {sx sy x1 y1 x2 y2} {
    global xc yc
    return [list [expr {$sx * ($x1 - $xc)}] [expr {$sy * ($y1 + $yc)}] \
                 [expr {$sx * ($x2 - $xc)}] [expr {$sy * ($y2 + $yc)}]]
}

# drains: QP bridge across the top row, QN across the bottom
paint_box metal2 {*}[place 1 1 $dx1 $dy1 [expr {$xc}] $dy2]
paint_box metal2 {*}[place -1 1 $dx1 $dy1 [expr {$xc}] $dy2]
paint_box metal2 {*}[place 1 -1 $dx1 $dy1 [expr {$xc}] $dy2]
paint_box metal2 {*}[place -1 -1 $dx1 $dy1 [expr {$xc}] $dy2]
port_label QP metal2 {*}[place 1 1 $dx2 $dy1 [expr {$xc}] $dy2]
port_label QN metal2 {*}[place 1 -1 $dx2 $dy1 [expr {$xc}] $dy2]

# sources: out to a metal3 column on each side
set ox2 [expr {$cx1 - 120}]
set ox1 [expr {$ox2 - 100}]
foreach {sx side} {1 OUTP -1 OUTN} {
    foreach sy {1 -1} {
        paint_box metal2 {*}[place $sx $sy $ox1 $sy1 $sx1 $sy2]
        paint_box via2 {*}[place $sx $sy [expr {$ox1 + 18}] [expr {$sy1 + 18}] [expr {$ox2 - 18}] [expr {$sy2 - 18}]]
    }
    paint_box metal3 {*}[place $sx 1 $ox1 $sy2 $ox2 [expr {-$sy2 - 2 * $yc}]]
    port_label $side metal3 {*}[place $sx 1 $ox1 $sy1 $ox2 $sy2]
}

# VSS: via1 along each guard ring's metal side, a metal2 shield over it across the row
foreach sy {1 -1} {
    foreach sx {1 -1} {
        paint_box metal1 {*}[place $sx $sy [expr {$rx1 + 50}] [expr {$ry1 - 9}] [expr {$rx2 - 50}] [expr {$ry2 + 9}]]
        paint_box via1 {*}[place $sx $sy [expr {$rx1 + 56}] [expr {$ry1 - 3}] [expr {$rx2 - 56}] [expr {$ry2 + 3}]]
    }
    paint_box metal2 {*}[place 1 $sy [expr {$rx1 + 50}] [expr {$ry1 - 9}] [expr {$xc - $rx1 - 50 + $xc}] [expr {$ry2 + 9}]]
}
port_label VSS metal2 {*}[place 1 1 [expr {$rx1 + 50}] [expr {$ry1 - 9}] [expr {$rx2 - 50}] [expr {$ry2 + 9}]]

# gates: columns down to a twisted pair at y = +-100 (upper U, lower L)
set tw 60
set uy1 70; set uy2 [expr {$uy1 + $tw}]
set cxm [expr {($cx1 + $cx2) / 2}]
proc via1_at {x y} { paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
                     paint_box metal1 [expr {$x - 30}] [expr {$y - 32}] [expr {$x + 30}] [expr {$y + 32}] }
proc via2_at {x y} { paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
                     paint_box metal2 [expr {$x - 40}] [expr {$y - 30}] [expr {$x + 40}] [expr {$y + 30}]
                     paint_box metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}] }
set uy [expr {($uy1 + $uy2) / 2}]
# columns: each unit's gate to its track, U above the middle or L below
# (left half: GP on U, GN on L; right half after the twist: GN on U, GP on L)
foreach {unit sx sy track} {M1 1 1 U  M4 1 -1 L  M3 -1 1 U  M2 -1 -1 L} {
    lassign [place $sx $sy $cx1 [lindex [dict get $g gate] 0] $cx2 0] x1 y1 x2 -
    set y2 [expr {$track eq "U" ? $uy : -$uy}]
    paint_box metal1 $x1 $y1 $x2 $y2
    via1_at [expr {($x1 + $x2) / 2}] $y2
}
set xl [expr {$cxm - $xc}]
set xr [expr {$xc - $cxm}]
# GP: U on the left half, metal1 down at the middle, L on the right half
paint_box metal2 [expr {$xl - 40}] $uy1 40 $uy2
via1_at 0 $uy
paint_box metal1 -30 -$uy 30 $uy
via1_at 0 -$uy
paint_box metal2 -40 -$uy2 [expr {$xr + 40}] -$uy1
# GN: L on the left half, metal3 up at the middle, U on the right half
paint_box metal2 [expr {$xl - 40}] -$uy2 -130 -$uy1
via2_at -160 -$uy
paint_box metal3 -200 [expr {-$uy - 40}] -120 $uy
paint_box metal3 -200 [expr {$uy - 40}] 200 [expr {$uy + 40}]
via2_at 160 $uy
paint_box metal2 130 $uy1 [expr {$xr + 40}] $uy2
port_label GP metal2 [expr {$xl + 100}] $uy1 [expr {$xl + 200}] $uy2
port_label GN metal2 [expr {$xl + 100}] -$uy2 [expr {$xl + 200}] -$uy1

save mixer_quad
select top cell
puts [format "mixer_quad: W %s nf %s L %s, %.2f x %.2f um" $W $NF $L [expr {[lindex [box size] 0] * 0.005}] [expr {[lindex [box size] 1] * 0.005}]]
gds write mixer_quad.gds
# extraction with each switch's fingers merged under its schematic name
set nmos sky130_fd_pr__nfet_01v8
merged_netlist mixer_quad [list M1 $nmos {QP GP OUTP VSS}  M3 $nmos {QP GN OUTN VSS} \
                                M4 $nmos {QN GN OUTP VSS}  M2 $nmos {QN GP OUTN VSS}]
if {[info exists env(LAYOUT_CHECK)]} { flat_check mixer_quad }
quit -noprompt
