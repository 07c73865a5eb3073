v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 400 0 0 {name=p0 lab=LOP}
C {ipin.sym} -160 0 0 0 {name=p1 lab=LON}
C {opin.sym} 1000 0 0 0 {name=p2 lab=GP}
C {opin.sym} 1000 400 0 0 {name=p3 lab=GN}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 200 0 1 {name=p5 lab=VSS}
T {lo_buffer: two chains of three skewed inverters, LON to GP and LOP to GN; both 2.6 mW at tt} -200 -320 0 0 0.3 0.3 {}
T {LOP chain: the LON chain mirrored, same sizes} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.15 W=3 nf=1 model=pfet_01v8 spiceprefix=X}
T {2.3x: GP1 rises early} 30 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=1.3 nf=1 model=nfet_01v8 spiceprefix=X}
T {light load on the 50 ohm LO line} 30 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 2 1 {name=MN4 L=0.15 W=1.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 2 1 {name=MP4 L=0.15 W=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 190 0 0 0 {name=l1 lab=GP1}
C {lab_wire.sym} 190 400 0 0 {name=l2 lab=GN1}
C {sky130_fd_pr/pfet_01v8.sym} 420 -100 0 0 {name=MP2 L=0.15 W=9.3 nf=2 model=pfet_01v8 spiceprefix=X}
T {1.7x, weak side of the skew} 450 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MN2 L=0.15 W=5.6 nf=1 model=nfet_01v8 spiceprefix=X}
T {fan-out 3, GP2 falls early} 450 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 2 1 {name=MN5 L=0.15 W=5.6 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 500 2 1 {name=MP5 L=0.15 W=9.3 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 610 0 0 0 {name=l3 lab=GP2}
C {lab_wire.sym} 610 400 0 0 {name=l4 lab=GN2}
C {sky130_fd_pr/pfet_01v8.sym} 840 -100 0 0 {name=MP3 L=0.15 W=34.6 nf=8 model=pfet_01v8 spiceprefix=X}
T {2.7x: rise under 30 ps at slow_cold} 870 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 100 0 0 {name=MN3 L=0.15 W=13 nf=4 model=nfet_01v8 spiceprefix=X}
T {two switch gates and wire; late fall, gates cross high} 870 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 2 1 {name=MN6 L=0.15 W=13 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 2 1 {name=MP6 L=0.15 W=34.6 nf=8 model=pfet_01v8 spiceprefix=X}
N 20 -130 20 -200 {lab=VDD}
N 20 -100 20 -130 {lab=VDD}
N 20 130 20 200 {lab=VSS}
N 20 100 20 130 {lab=VSS}
N 20 -70 20 0 {lab=GP1}
N 20 0 20 70 {lab=GP1}
N -20 -100 -60 -100 {lab=LON}
N -60 -100 -60 0 {lab=LON}
N -60 0 -60 100 {lab=LON}
N -60 100 -20 100 {lab=LON}
N 20 270 20 200 {lab=VSS}
N 20 300 20 270 {lab=VSS}
N 20 530 20 600 {lab=VDD}
N 20 500 20 530 {lab=VDD}
N 20 330 20 400 {lab=GN1}
N 20 400 20 470 {lab=GN1}
N -20 300 -60 300 {lab=LOP}
N -60 300 -60 400 {lab=LOP}
N -60 400 -60 500 {lab=LOP}
N -60 500 -20 500 {lab=LOP}
N 20 0 190 0 {lab=GP1}
N 190 0 360 0 {lab=GP1}
N 20 400 190 400 {lab=GN1}
N 190 400 360 400 {lab=GN1}
N 440 -130 440 -200 {lab=VDD}
N 440 -100 440 -130 {lab=VDD}
N 440 130 440 200 {lab=VSS}
N 440 100 440 130 {lab=VSS}
N 440 -70 440 0 {lab=GP2}
N 440 0 440 70 {lab=GP2}
N 400 -100 360 -100 {lab=GP1}
N 360 -100 360 0 {lab=GP1}
N 360 0 360 100 {lab=GP1}
N 360 100 400 100 {lab=GP1}
N 440 270 440 200 {lab=VSS}
N 440 300 440 270 {lab=VSS}
N 440 530 440 600 {lab=VDD}
N 440 500 440 530 {lab=VDD}
N 440 330 440 400 {lab=GN2}
N 440 400 440 470 {lab=GN2}
N 400 300 360 300 {lab=GN1}
N 360 300 360 400 {lab=GN1}
N 360 400 360 500 {lab=GN1}
N 360 500 400 500 {lab=GN1}
N 440 0 610 0 {lab=GP2}
N 610 0 780 0 {lab=GP2}
N 440 400 610 400 {lab=GN2}
N 610 400 780 400 {lab=GN2}
N 860 -130 860 -200 {lab=VDD}
N 860 -100 860 -130 {lab=VDD}
N 860 130 860 200 {lab=VSS}
N 860 100 860 130 {lab=VSS}
N 860 -70 860 0 {lab=GP}
N 860 0 860 70 {lab=GP}
N 820 -100 780 -100 {lab=GP2}
N 780 -100 780 0 {lab=GP2}
N 780 0 780 100 {lab=GP2}
N 780 100 820 100 {lab=GP2}
N 860 270 860 200 {lab=VSS}
N 860 300 860 270 {lab=VSS}
N 860 530 860 600 {lab=VDD}
N 860 500 860 530 {lab=VDD}
N 860 330 860 400 {lab=GN}
N 860 400 860 470 {lab=GN}
N 820 300 780 300 {lab=GN2}
N 780 300 780 400 {lab=GN2}
N 780 400 780 500 {lab=GN2}
N 780 500 820 500 {lab=GN2}
N -200 -200 20 -200 {lab=VDD}
N 20 -200 440 -200 {lab=VDD}
N 440 -200 860 -200 {lab=VDD}
N -200 200 20 200 {lab=VSS}
N 20 200 440 200 {lab=VSS}
N 440 200 860 200 {lab=VSS}
N -300 600 20 600 {lab=VDD}
N 20 600 440 600 {lab=VDD}
N 440 600 860 600 {lab=VDD}
N -200 -200 -300 -200 {lab=VDD}
N -300 -200 -300 600 {lab=VDD}
N -160 0 -60 0 {lab=LON}
N -160 400 -60 400 {lab=LOP}
N 860 0 1000 0 {lab=GP}
N 860 400 1000 400 {lab=GN}
