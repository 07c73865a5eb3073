# doublet: every device of build/xschem/doublet.spice in rows of units, wired
# through metal4 channels above each row and metal3 trunks at the left.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/doublet.tcl
# It writes build/layout/doublet.gds and doublet.spice, the extraction with
# parallel fingers merged (2,800 fingers become 26 devices with the
# schematic's names, so benches probe them as on the schematic).
# Bottom to top: resistors; bias devices and the MIM capacitors; sinks;
# tails; input array with the fold devices; PMOS bias; loads.

# device sizes: type, W (um), L (um), nf, fingers per unit, nets D G S B
set devices {
    M1  nl 240  0.25 48  8  {DN FP S1P VSS}
    M2  nl 960  0.25 192 8  {DP FN S1N VSS}
    M3  nl 960  0.25 192 8  {DN FP S2P VSS}
    M4  nl 240  0.25 48  8  {DP FN S2N VSS}
    MT1 n  4000 4    160 8  {S1P BL VSS VSS}
    MT2 n  4000 4    160 8  {S1N BL VSS VSS}
    MT3 n  4000 4    160 8  {S2P BL VSS VSS}
    MT4 n  4000 4    160 8  {S2N BL VSS VSS}
    ML1 pl 8000 4    400 20 {DP VCTRL VDD VDD}
    ML2 pl 8000 4    400 20 {DN VCTRL VDD VDD}
    MF1 pl 800  0.5  80  10 {QP FB DP VDD}
    MF2 pl 800  0.5  80  10 {QN FB DN VDD}
    MS1 n  5824 4    256 8  {QP BL VSS VSS}
    MS2 n  5824 4    256 8  {QN BL VSS VSS}
    MF3 pl 20   0.5  2   2  {FB FB DR VDD}
    MB1 n  145.6 4   16  8  {FB BL VSS VSS}
    M0  n  64   4    8   8  {IBN IBN VSS VSS}
    MX  n  64   4    8   8  {PR IBN VSS VSS}
    MP1 pl 40   4    8   8  {PR PR VDD VDD}
    MP2 pl 400  4    80  20 {BL PR VDD VDD}
    MD  n  728  4    32  8  {BL BL VSS VSS}
}
# resistors: W, L, parallel count, nets; capacitors: W, L, parallel count, top, bottom
set resistors {
    R1   5.73 9    1 {S1N S1P}
    R2   5.73 9    1 {S2N S2P}
    R3   1.41 48   1 {DR VDD}
    R4   0.69 100  1 {QCM QP}
    R5   0.69 100  1 {QCM QN}
}
set capacitors {
    C1 30 30 3 QP VCTRL
    C2 30 30 3 QN VCTRL
}
set ports {FP FN DP DN QP QN VCTRL QCM IBN VDD VSS}
set port_order $ports

source layout/draw.tcl
file mkdir build/layout
cd build/layout
snap internal

device_units doublet $devices
# passive units
set resitems {}
foreach {name w l m ends} $resistors {
    set key res_[string map {. p} ${w}_$l]
    if {![info exists unit($key)]} { set unit($key) [unit_res doublet_$key $w $l] }
    for {set i 0} {$i < $m} {incr i} {
        lappend resitems [list ${name}_$i $unit($key) [dict create A [lindex $ends 0] Z [lindex $ends 1]]]
    }
}
set capitems {}
foreach {name w l m top bottom} $capacitors {
    set key mim_${w}_$l
    if {![info exists unit($key)]} { set unit($key) [unit_mim doublet_$key $w $l] }
    for {set i 0} {$i < $m} {incr i} {
        lappend capitems [list ${name}_$i $unit($key) [dict create T $top M $bottom]]
    }
}

cellname create doublet
load doublet
set gap 200
set y 0
set y [place_row $resitems 0 $y 300]
set y [place_row [concat [items M0] [items MX] [items MB1] [items MD] $capitems] 0 $y 300]
foreach row [centroid 4 16 {MS1 MS2}] { set y [place_row $row 0 $y $gap] }
foreach row [centroid 5 16 {MT1 MT2 MT3 MT4}] { set y [place_row $row 0 $y $gap] }
# input array: two rows, a dummy at each end; the fold pair beside it
set dummy [list $devunit(M1) [dict create D VSS G VSS S VSS B VSS]]
set inrows [centroid 2 30 {M1 M2 M3 M4}]
set foldrows [centroid 2 8 {MF1 MF2}]
foreach row $inrows frow $foldrows side {a b} {
    set row [concat [list [list dummy_${side}0 {*}$dummy]] $row [list [list dummy_${side}1 {*}$dummy]] $frow]
    set y [place_row $row 0 $y $gap]
}
set y [place_row [concat [items MF3] [items MP1] [items MP2]] 0 $y $gap]
foreach row [centroid 6 7 {ML1 ML2}] { set y [place_row $row 0 $y $gap] }
trunks -300 $ports

save doublet
select top cell
lassign [box size] bw bh
puts [format "doublet: %.2f x %.2f um" [expr {$bw * 0.005}] [expr {$bh * 0.005}]]
gds write doublet.gds
# schematic names for the merged devices
set kit_names {}
foreach {name type w l nf per terms} $devices { lappend kit_names $name [dict get $::kit_types $type] $terms }
foreach {name w l m ends} $resistors { lappend kit_names $name sky130_fd_pr__res_high_po $ends }
foreach {name w l m top bottom} $capacitors { lappend kit_names $name sky130_fd_pr__cap_mim_m3_1 [list $top $bottom] }
merged_netlist doublet $kit_names
if {[info exists env(LAYOUT_CHECK)]} { flat_check doublet }
quit -noprompt
