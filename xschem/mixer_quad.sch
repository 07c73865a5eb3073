v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=QP}
C {ipin.sym} -300 30 0 0 {name=p1 lab=QN}
C {ipin.sym} -300 60 0 0 {name=p2 lab=GP}
C {ipin.sym} -300 90 0 0 {name=p3 lab=GN}
C {opin.sym} -300 120 0 0 {name=p4 lab=OUTP}
C {opin.sym} -300 150 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=12 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=QP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=OUTP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {half the gate load of W 24 for faster LO edges, 0.2 dB less gain at tt} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=12 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=QN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {half the gate load of W 24 for faster LO edges, 0.2 dB less gain at tt} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=12 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=QP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=GN}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {half the gate load of W 24 for faster LO edges, 0.2 dB less gain at tt} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=12 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=QN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {half the gate load of W 24 for faster LO edges, 0.2 dB less gain at tt} 1240 40 0 0 0.2 0.2 {}
