v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=QCM}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VCMQ}
C {opin.sym} -400 80 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -400 120 0 0 {name=p4 lab=IBN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {20 uA reference} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=IBN}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {20 uA to PMOS diode} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=4 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {PMOS reference, long for accuracy} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M3 L=4 W=100 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=TS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
T {100 uA tail} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TS}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=NA}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=QCM}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=TS}
T {narrow input, sets loop UGF} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M5 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=TS}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=VCMQ}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=TS}
T {reference input, matches M4} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M6 L=4 W=80 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=NA}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=NA}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {diode, half tail} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M7 L=4 W=80 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=NB}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {diode, balances M6} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=M8 L=4 W=160 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l33 lab=VCTRL}
C {lab_pin.sym} 20 280 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -20 250 0 0 {name=l35 lab=NA}
C {lab_pin.sym} 20 250 0 0 {name=l36 lab=VSS}
T {x2 into load master} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=M9 L=4 W=220 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 320 280 0 0 {name=l38 lab=VCTRL}
C {lab_pin.sym} 280 250 0 0 {name=l39 lab=VCTRL}
C {lab_pin.sym} 320 250 0 0 {name=l40 lab=VDD}
T {load master, 1/36 of a load} 340 290 0 0 0.2 0.2 {}
