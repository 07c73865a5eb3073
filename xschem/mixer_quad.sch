v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {double-balanced quad: GP closes M1 and M2 (straight), GN closes M3 and M4 (crossed)} -60 -230 0 0 0.3 0.3 {}
C {ipin.sym} 120 -160 0 0 {name=p0 lab=QP}
C {ipin.sym} 520 -160 0 0 {name=p1 lab=QN}
C {ipin.sym} -100 290 0 0 {name=p2 lab=GP}
C {ipin.sym} -100 330 0 0 {name=p3 lab=GN}
C {opin.sym} 20 180 0 0 {name=p4 lab=OUTP}
C {opin.sym} 620 180 0 0 {name=p5 lab=OUTN}
C {iopin.sym} 760 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=24 nf=8 model=nfet_01v8 spiceprefix=X}
T {Ron for IM3 at slow_cold; gap held by VCMQ} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=24 nf=8 model=nfet_01v8 spiceprefix=X}
T {Ron for IM3 at slow_cold; gap held by VCMQ} 230 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 L=0.15 W=24 nf=8 model=nfet_01v8 spiceprefix=X}
T {Ron for IM3 at slow_cold; gap held by VCMQ} 430 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=24 nf=8 model=nfet_01v8 spiceprefix=X}
T {Ron for IM3 at slow_cold; gap held by VCMQ} 630 -50 0 0 0.2 0.2 {}
N 20 -30 20 -100 {lab=QP}
N 220 -30 220 -100 {lab=QP}
N 20 -100 220 -100 {lab=QP}
N 120 -100 120 -160 {lab=QP}
N 420 -30 420 -100 {lab=QN}
N 620 -30 620 -100 {lab=QN}
N 420 -100 620 -100 {lab=QN}
N 520 -100 520 -160 {lab=QN}
N 20 30 20 180 {lab=OUTP}
N 420 30 420 150 {lab=OUTP}
N 20 150 420 150 {lab=OUTP}
N 220 30 220 120 {lab=OUTN}
N 620 30 620 180 {lab=OUTN}
N 220 120 620 120 {lab=OUTN}
N -20 0 -60 0 {lab=GP}
N -60 0 -60 290 {lab=GP}
N -100 290 540 290 {lab=GP}
N 580 0 540 0 {lab=GP}
N 540 0 540 290 {lab=GP}
N 180 0 140 0 {lab=GN}
N 140 0 140 330 {lab=GN}
N -100 330 340 330 {lab=GN}
N 380 0 340 0 {lab=GN}
N 340 0 340 330 {lab=GN}
N 20 0 60 0 {lab=VSS}
N 60 0 60 60 {lab=VSS}
N 220 0 260 0 {lab=VSS}
N 260 0 260 60 {lab=VSS}
N 420 0 460 0 {lab=VSS}
N 460 0 460 60 {lab=VSS}
N 620 0 660 0 {lab=VSS}
N 660 0 660 60 {lab=VSS}
N 60 60 760 60 {lab=VSS}
N 760 0 760 60 {lab=VSS}
