v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=A}
C {opin.sym} -300 30 0 0 {name=p1 lab=Y}
C {iopin.sym} -300 60 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 90 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=1.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {light load on the 50 ohm LO line; weak side of the skew} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.15 W=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=X1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {2.3x: X1 rises early} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2 L=0.15 W=5.6 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=X2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=X1}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {fan-out 3, X2 falls early} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP2 L=0.15 W=9.3 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=X1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=X2}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDD}
T {1.7x, weak side of the skew} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN3 L=0.15 W=13 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=X2}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {two switch gates and wire; Y falls late, so the two gates cross above the switch threshold} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP3 L=0.15 W=34.6 nf=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=X2}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=Y}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
T {2.7x: rise under 30 ps at slow_cold; both buffers 2.6 mW at tt} 2040 40 0 0 0.2 0.2 {}
