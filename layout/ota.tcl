# ota: the folded-cascode OTA of build/xschem/ota.spice in rows of units,
# wired through metal4 channels above each row and metal3 trunks at the left.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota.tcl
# It writes build/layout/ota.gds, ota.mag (the filter places it) and ota.spice,
# the extraction with parallel fingers merged under the schematic's names.
# Bottom to top: MIM loads and sense capacitors; sense resistors and bias
# sinks; PMOS bias and error-amplifier loads; tail; sinks; input pair with the
# NMOS cascodes; PMOS cascodes; tops.

# fingers per unit; sizes and nets come from the schematic
set per {
    MP1 19  MP2 19  MC1 45  MC2 45  M1 15  M2 15  MN1 6  MN2 6
    MS1 19  MS2 19  MSC1 18 MSC2 18 MT 15  MET 15
    MBP 16  MPB 16  MB0 8   MBC 8   MNC 2  MD 18  MPX 7  MPC 1
    MLA 1   MLB 1   MHA 11  MHB 11  ME1 5  ME2 5  MO 6
}
# units in a row of the big arrays
set top_row 6
set tail_row 7
set port_order {INP INN OUTP OUTN VCMREF CMO CMC IBN VDD VSS}
# pins on the bottom edge, left to right: twins at equal distances from the
# middle, an input beside the output it drives in the filter
set pin_row {OUTP INN VCMREF VDD CMO CMC VSS IBN INP OUTN}
set pin_pitch 320
# port columns and strip lines from the cell outward; the quiet ones run the
# whole height and width, so that twins between them see the same
set strip_order {VSS INP INN VDD OUTP OUTN IBN CMC CMO VCMREF}
set shields {VSS VDD IBN}

source layout/draw.tcl
set schematic [netlist_devices build/xschem/ota.spice]
file mkdir build/layout
cd build/layout
snap internal

# passive units: name unit-cell count {terminal net ...}
proc passive_items {name unit n terms} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [list ${name}_$i $unit $terms] }
    return $out
}

# Ports leave on metal3 columns left of the trunks, down to a strip of metal4
# lines under the bottom row, one per port; each line runs to its pin on the
# bottom edge. Pins stand at the places of pin_row, a pitch apart and centred
# on the cell's middle, so twins in pin_row mirror each other.
proc port_pins {xright ybottom ports row pitch shields} {
    if {[lsort $row] ne [lsort $ports]} { error "pin row $row is no order of the ports $ports" }
    set x $xright
    foreach net [lsort [array names ::tracks]] {
        if {[llength $::tracks($net)] > 1} { set x [expr {$x - $::track_pitch}]; set trunk($net) $x }
    }
    set k 0
    foreach net $ports {
        set x [expr {$x - $::track_pitch}]
        lassign [lindex [lsort -real -index 0 $::tracks($net)] 0] y x1 x2
        set xend [expr {[info exists trunk($net)] ? $trunk($net) : $x1}]
        paint_box metal4 [expr {$x - 50}] [expr {$y - 40}] $xend [expr {$y + 40}]
        via3_at $x $y
        set ys [expr {$ybottom - $k * $::track_pitch}]
        paint_box metal3 [expr {$x - 40}] $ys [expr {$x + 40}] $y
        via3_at $x $ys
        set column($net) [list $x $ys]
        lappend tops $y
        incr k
    }
    set ytop [tcl::mathfunc::max {*}$tops]
    foreach net $shields {
        lassign $column($net) x ys
        paint_box metal3 [expr {$x - 40}] $ys [expr {$x + 40}] $ytop
    }
    select top cell
    lassign [box values] bx1 - bx2 -
    set middle [expr {($bx1 + $bx2) / 2}]
    set yb [expr {$ybottom - $k * $::track_pitch - 100}]
    set n [llength $row]
    foreach net $row i [lsearch -all $row *] {
        set px [expr {$middle + $pitch * (2 * $i - $n + 1) / 2}]
        lassign $column($net) x ys
        set xend [expr {$net in $shields ? $middle + $pitch * $n / 2 : $px + 50}]
        paint_box metal4 [expr {$x - 50}] [expr {$ys - 40}] $xend [expr {$ys + 40}]
        via3_at $px $ys
        paint_box metal3 [expr {$px - 40}] $yb [expr {$px + 40}] $ys
        port_label $net metal3 [expr {$px - 40}] $yb [expr {$px + 40}] [expr {$yb + 80}]
    }
    select top cell
    lassign [box values] cx1 - cx2 -
    if {$cx1 != $bx1 || $cx2 != $bx2} { error "port strip widened the cell" }
    return $middle
}

device_units ota [schematic_table $schematic $per]
set unit(mim_30_30) [unit_mim ota_mim_30_30 30 30]
set unit(mim_22_23) [unit_mim ota_mim_22_23 22 23]
set unit(res_1p41_88) [unit_res ota_res_1p41_88 1.41 88]

cellname create ota
load ota
set gap 200
set y 0
# loads interleaved ABBA, sense capacitors beside them
set loads {}
foreach n {CL1 CL2 CL2 CL1 CL1 CL2 CL2 CL1 CL1 CL2} {
    set top [dict get {CL1 OUTP CL2 OUTN} $n]
    lappend loads [list ${n}_[llength $loads] $unit(mim_30_30) [dict create T $top M VSS]]
}
set sense [concat [passive_items CS1 $unit(mim_22_23) 1 {T OUTP M VS}] [passive_items CS2 $unit(mim_22_23) 1 {T OUTN M VS}]]
set y [place_row [concat $loads $sense] 0 $y 300]
set y [place_row [concat [passive_items RS1 $unit(res_1p41_88) 1 {A VS Z OUTP}] \
                         [passive_items RS2 $unit(res_1p41_88) 1 {A VS Z OUTN}] [items MBP]] 0 $y 300]
set y [place_row [concat [items MB0] [items MBC] [items MNC] [items MD] [items ME1] [items ME2]] 0 $y $gap]
set y [place_row [concat [items MPB] [items MPX] [items MHA] [items MHB] [lindex [centroid 1 4 {MLA MLB}] 0] [items MPC] [items MO]] 0 $y $gap]
set tail [concat [items MT] [items MET]]
for {set i 0} {$i < [llength $tail]} {incr i $tail_row} {
    set y [place_row [lrange $tail $i [expr {$i + $tail_row - 1}]] 0 $y $gap]
}
foreach row [centroid 4 5 {MS1 MS2 MSC1 MSC2}] { set y [place_row $row 0 $y $gap] }
# input pair between dummies, the NMOS cascodes beside it
set dummy [list $devunit(M1) [dict create D VSS G VSS S VSS B VSS]]
foreach row [centroid 2 6 {M1 M2}] crow [centroid 2 4 {MN1 MN2}] side {a b} {
    set row [concat [list [list dummy_${side}0 {*}$dummy]] $row [list [list dummy_${side}1 {*}$dummy]] $crow]
    set y [place_row $row 0 $y $gap]
}
foreach row [centroid 2 10 {MC1 MC2}] { set y [place_row $row 0 $y $gap] }
foreach row [centroid [expr {$count(MP1) * 2 / $top_row}] $top_row {MP1 MP2}] { set y [place_row $row 0 $y $gap] }
trunks -300 {}
port_pins -300 -400 $strip_order $pin_row $pin_pitch $shields

save ota
select top cell
lassign [box size] bw bh
gds write ota.gds
# schematic names for the merged devices
set kit_names {}
dict for {name dev} $schematic { lappend kit_names $name [lindex $dev 0] [lrange $dev 1 4] }
lappend kit_names RS1 sky130_fd_pr__res_high_po {VS OUTP} RS2 sky130_fd_pr__res_high_po {VS OUTN}
lappend kit_names CL1 sky130_fd_pr__cap_mim_m3_1 {OUTP VSS} CL2 sky130_fd_pr__cap_mim_m3_1 {OUTN VSS}
lappend kit_names CS1 sky130_fd_pr__cap_mim_m3_1 {OUTP VS} CS2 sky130_fd_pr__cap_mim_m3_1 {OUTN VS}
merged_netlist ota $kit_names
if {[info exists env(LAYOUT_CHECK)]} { flat_check ota }
puts [format "ota: %.2f x %.2f um" [expr {$bw * 0.005}] [expr {$bh * 0.005}]]
quit -noprompt
