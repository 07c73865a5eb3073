v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 0 0 0 {name=p0 lab=A}
C {opin.sym} 1000 0 0 0 {name=p1 lab=Y}
C {iopin.sym} -200 -200 0 1 {name=p2 lab=VDD}
C {iopin.sym} -200 200 0 1 {name=p3 lab=VSS}
T {lo_buffer: three skewed inverters} -200 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.15 W=3 nf=1 model=pfet_01v8 spiceprefix=X}
T {2.3x: X1 rises early} 30 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=1.3 nf=1 model=nfet_01v8 spiceprefix=X}
T {light load on the 50 ohm LO line; weak side of the skew} 30 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -100 0 0 {name=MP2 L=0.15 W=9.3 nf=2 model=pfet_01v8 spiceprefix=X}
T {1.7x, weak side of the skew} 450 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MN2 L=0.15 W=5.6 nf=1 model=nfet_01v8 spiceprefix=X}
T {fan-out 3, X2 falls early} 450 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -100 0 0 {name=MP3 L=0.15 W=34.6 nf=8 model=pfet_01v8 spiceprefix=X}
T {2.7x: rise under 30 ps at slow_cold; both buffers 2.6 mW at tt} 870 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MN3 L=0.15 W=13 nf=4 model=nfet_01v8 spiceprefix=X}
T {two switch gates and wire; Y falls late, so the two gates cross above the switch threshold} 870 135 0 0 0.2 0.2 {}
C {lab_wire.sym} 190 0 0 0 {name=l1 lab=X1}
C {lab_wire.sym} 610 0 0 0 {name=l2 lab=X2}
N 20 -130 20 -200 {lab=VDD}
N 20 -100 20 -130 {lab=VDD}
N 20 130 20 200 {lab=VSS}
N 20 100 20 130 {lab=VSS}
N 20 -70 20 0 {lab=X1}
N 20 0 20 70 {lab=X1}
N -20 -100 -60 -100 {lab=A}
N -60 -100 -60 0 {lab=A}
N -60 0 -60 100 {lab=A}
N -60 100 -20 100 {lab=A}
N 440 -130 440 -200 {lab=VDD}
N 440 -100 440 -130 {lab=VDD}
N 440 130 440 200 {lab=VSS}
N 440 100 440 130 {lab=VSS}
N 440 -70 440 0 {lab=X2}
N 440 0 440 70 {lab=X2}
N 400 -100 360 -100 {lab=X1}
N 360 -100 360 0 {lab=X1}
N 360 0 360 100 {lab=X1}
N 360 100 400 100 {lab=X1}
N 860 -130 860 -200 {lab=VDD}
N 860 -100 860 -130 {lab=VDD}
N 860 130 860 200 {lab=VSS}
N 860 100 860 130 {lab=VSS}
N 860 -70 860 0 {lab=Y}
N 860 0 860 70 {lab=Y}
N 820 -100 780 -100 {lab=X2}
N 780 -100 780 0 {lab=X2}
N 780 0 780 100 {lab=X2}
N 780 100 820 100 {lab=X2}
N -200 -200 20 -200 {lab=VDD}
N -200 200 20 200 {lab=VSS}
N 20 -200 440 -200 {lab=VDD}
N 20 200 440 200 {lab=VSS}
N 440 -200 860 -200 {lab=VDD}
N 440 200 860 200 {lab=VSS}
N -160 0 -60 0 {lab=A}
N 20 0 190 0 {lab=X1}
N 190 0 360 0 {lab=X1}
N 440 0 610 0 {lab=X2}
N 610 0 780 0 {lab=X2}
N 860 0 1000 0 {lab=Y}
