v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -160 1000 0 0 {name=p0 lab=LOP}
C {ipin.sym} -160 0 0 0 {name=p1 lab=LON}
C {opin.sym} 1600 0 0 0 {name=p2 lab=GP}
C {opin.sym} 1600 1000 0 0 {name=p3 lab=GN}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 200 0 1 {name=p5 lab=VSS}
T {lo_buffer: two chains of three skewed inverters, LON to GP and LOP to GN; both 3.0 mW at tt} -200 -320 0 0 0.3 0.3 {}
T {LOP chain: the LON chain mirrored, same sizes} 30 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.15 W=3 nf=1 model=pfet_01v8 spiceprefix=X}
T {2.3x: GP1 rises early} 30 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=1.3 nf=1 model=nfet_01v8 spiceprefix=X}
T {light load on the 50 ohm LO line} 30 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 2 1 {name=MN4 L=0.15 W=1.3 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 2 1 {name=MP4 L=0.15 W=3 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 190 0 0 0 {name=l1 lab=GP1}
C {lab_wire.sym} 190 1000 0 0 {name=l2 lab=GN1}
C {sky130_fd_pr/pfet_01v8.sym} 420 -100 0 0 {name=MP2 L=0.15 W=9.3 nf=2 model=pfet_01v8 spiceprefix=X}
T {1.7x, weak side of the skew} 450 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=MN2 L=0.15 W=5.6 nf=1 model=nfet_01v8 spiceprefix=X}
T {fan-out 3, GP2 falls early} 450 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 900 2 1 {name=MN5 L=0.15 W=5.6 nf=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 2 1 {name=MP5 L=0.15 W=9.3 nf=2 model=pfet_01v8 spiceprefix=X}
T {stage-2 cross-coupling} 700 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 2 1 {name=MN7 L=0.15 W=1.9 nf=1 model=nfet_01v8 spiceprefix=X}
T {weak: a third of stage 2} 870 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 2 1 {name=MP7 L=0.15 W=3.1 nf=1 model=pfet_01v8 spiceprefix=X}
T {a third of stage 2} 870 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 2 1 {name=MN8 L=0.15 W=1.9 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MN7} 1170 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 500 2 1 {name=MP8 L=0.15 W=3.1 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MP7} 1170 535 0 0 0.2 0.2 {}
C {lab_wire.sym} 610 0 0 0 {name=l3 lab=GP2}
C {lab_wire.sym} 610 1000 0 0 {name=l4 lab=GN2}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -100 0 0 {name=MP3 L=0.15 W=34.6 nf=8 model=pfet_01v8 spiceprefix=X}
T {2.7x: rise under 30 ps at slow_cold} 1470 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 100 0 0 {name=MN3 L=0.15 W=13 nf=4 model=nfet_01v8 spiceprefix=X}
T {two switch gates and wire; late fall, gates cross high} 1470 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 900 2 1 {name=MN6 L=0.15 W=13 nf=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1100 2 1 {name=MP6 L=0.15 W=34.6 nf=8 model=pfet_01v8 spiceprefix=X}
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
N 20 870 20 800 {lab=VSS}
N 20 900 20 870 {lab=VSS}
N 20 1130 20 1200 {lab=VDD}
N 20 1100 20 1130 {lab=VDD}
N 20 930 20 1000 {lab=GN1}
N 20 1000 20 1070 {lab=GN1}
N -20 900 -60 900 {lab=LOP}
N -60 900 -60 1000 {lab=LOP}
N -60 1000 -60 1100 {lab=LOP}
N -60 1100 -20 1100 {lab=LOP}
N 20 0 190 0 {lab=GP1}
N 190 0 360 0 {lab=GP1}
N 20 1000 190 1000 {lab=GN1}
N 190 1000 360 1000 {lab=GN1}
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
N 440 870 440 800 {lab=VSS}
N 440 900 440 870 {lab=VSS}
N 440 1130 440 1200 {lab=VDD}
N 440 1100 440 1130 {lab=VDD}
N 440 930 440 1000 {lab=GN2}
N 440 1000 440 1070 {lab=GN2}
N 400 900 360 900 {lab=GN1}
N 360 900 360 1000 {lab=GN1}
N 360 1000 360 1100 {lab=GN1}
N 360 1100 400 1100 {lab=GN1}
N 440 0 610 0 {lab=GP2}
N 610 0 780 0 {lab=GP2}
N 780 0 1320 0 {lab=GP2}
N 1320 0 1380 0 {lab=GP2}
N 440 1000 610 1000 {lab=GN2}
N 610 1000 1080 1000 {lab=GN2}
N 1080 1000 1380 1000 {lab=GN2}
N 1460 -130 1460 -200 {lab=VDD}
N 1460 -100 1460 -130 {lab=VDD}
N 1460 130 1460 200 {lab=VSS}
N 1460 100 1460 130 {lab=VSS}
N 1460 -70 1460 0 {lab=GP}
N 1460 0 1460 70 {lab=GP}
N 1420 -100 1380 -100 {lab=GP2}
N 1380 -100 1380 0 {lab=GP2}
N 1380 0 1380 100 {lab=GP2}
N 1380 100 1420 100 {lab=GP2}
N 1460 870 1460 800 {lab=VSS}
N 1460 900 1460 870 {lab=VSS}
N 1460 1130 1460 1200 {lab=VDD}
N 1460 1100 1460 1130 {lab=VDD}
N 1460 930 1460 1000 {lab=GN}
N 1460 1000 1460 1070 {lab=GN}
N 1420 900 1380 900 {lab=GN2}
N 1380 900 1380 1000 {lab=GN2}
N 1380 1000 1380 1100 {lab=GN2}
N 1380 1100 1420 1100 {lab=GN2}
N -200 -200 20 -200 {lab=VDD}
N 20 -200 440 -200 {lab=VDD}
N 440 -200 1460 -200 {lab=VDD}
N -200 200 20 200 {lab=VSS}
N 20 200 440 200 {lab=VSS}
N 440 200 860 200 {lab=VSS}
N 860 200 1160 200 {lab=VSS}
N 1160 200 1460 200 {lab=VSS}
N -300 1200 20 1200 {lab=VDD}
N 20 1200 440 1200 {lab=VDD}
N 440 1200 1460 1200 {lab=VDD}
N -200 -200 -300 -200 {lab=VDD}
N -300 -200 -300 600 {lab=VDD}
N -300 600 -300 1200 {lab=VDD}
N -160 0 -60 0 {lab=LON}
N -160 1000 -60 1000 {lab=LOP}
N 1460 0 1600 0 {lab=GP}
N 1460 1000 1600 1000 {lab=GN}
N 860 270 860 200 {lab=VSS}
N 860 300 860 270 {lab=VSS}
N 860 330 860 400 {lab=GN2}
N 860 400 860 470 {lab=GN2}
N 860 530 860 600 {lab=VDD}
N 860 500 860 530 {lab=VDD}
N 820 300 780 300 {lab=GP2}
N 780 300 780 400 {lab=GP2}
N 780 400 780 500 {lab=GP2}
N 780 500 820 500 {lab=GP2}
N 1160 270 1160 200 {lab=VSS}
N 1160 300 1160 270 {lab=VSS}
N 1160 330 1160 400 {lab=GP2}
N 1160 400 1160 470 {lab=GP2}
N 1160 530 1160 600 {lab=VDD}
N 1160 500 1160 530 {lab=VDD}
N 1120 300 1080 300 {lab=GN2}
N 1080 300 1080 400 {lab=GN2}
N 1080 400 1080 500 {lab=GN2}
N 1080 500 1120 500 {lab=GN2}
N 780 0 780 300 {lab=GP2}
N 860 400 1080 400 {lab=GN2}
N 1080 500 1080 1000 {lab=GN2}
N 1160 400 1320 400 {lab=GP2}
N 1320 400 1320 0 {lab=GP2}
N -300 600 860 600 {lab=VDD}
N 860 600 1160 600 {lab=VDD}
N 20 800 440 800 {lab=VSS}
N 440 800 1460 800 {lab=VSS}
N 1460 200 1460 800 {lab=VSS}
