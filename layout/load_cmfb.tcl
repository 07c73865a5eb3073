# load_cmfb: the load common-mode amplifier of build/xschem/load_cmfb.spice in
# rows of units, wired through metal4 channels above each row and metal3
# trunks at the left, as the doublet.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/load_cmfb.tcl
# It writes build/layout/load_cmfb.gds and load_cmfb.spice, the extraction
# with the devices under their schematic names.
# Bottom to top: bias and output sink; loads; input pair in its own n-well
# on TS; tail and bias mirror; VCTRL diode.

# fingers per unit
set per {M0 1 M1 1 M2 4 M3 5 M4 1 M5 1 M6 4 M7 4 M8 8 M9 11}
set port_order {QCM VCMQ VCTRL IBN VDD VSS}

source layout/draw.tcl

set schematic [netlist_devices build/xschem/load_cmfb.spice]

file mkdir build/layout
cd build/layout
snap internal

device_units load_cmfb [schematic_table $schematic $per]
cellname create load_cmfb
load load_cmfb
set gap 200
set y 0
set y [place_row [concat [items M0] [items M1] [items M8]] 0 $y $gap]
foreach row [centroid 2 4 {M6 M7}] { set y [place_row $row 0 $y $gap] }
# the pair's n-well is TS: a row of its own
set y [place_row [lindex [centroid 1 8 {M4 M5}] 0] 0 $y $gap]
set y [place_row [concat [items M3] [items M2]] 0 $y $gap]
set y [place_row [items M9] 0 $y $gap]
trunks -300 $port_order

save load_cmfb
select top cell
lassign [box size] bw bh
set size [format "load_cmfb: %d devices, %.2f x %.2f um" [dict size $schematic] [expr {$bw * 0.005}] [expr {$bh * 0.005}]]
gds write load_cmfb.gds
set names {}
dict for {name dev} $schematic { lappend names $name [lindex $dev 0] [lrange $dev 1 4] }
merged_netlist load_cmfb $names
if {[info exists env(LAYOUT_CHECK)]} { flat_check load_cmfb }
puts $size
quit -noprompt
