v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -360 -220 0 0 {name=p1 lab=QCM}
C {ipin.sym} 320 -220 0 1 {name=p2 lab=VCMQ}
C {opin.sym} 560 -200 0 0 {name=p3 lab=VCTRL}
C {ipin.sym} -740 -140 0 0 {name=p4 lab=IBN}
C {iopin.sym} -800 -480 0 1 {name=p5 lab=VDD}
C {iopin.sym} -800 80 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -640 0 0 1 {name=M0 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {20 uA reference} -680 30 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -520 0 0 0 {name=M1 L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {20 uA to PMOS diode} -490 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 -400 0 1 {name=M2 L=4 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {PMOS reference, long for accuracy} -520 -370 0 1 0.2 0.2 {}
C {lab_pin.sym} -500 -200 0 1 {name=l1 lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -400 0 0 {name=M3 L=4 W=100 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {100 uA tail} -10 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -240 -220 0 0 {name=M4 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {narrow input, sets loop UGF} -210 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -220 0 1 {name=M5 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {reference input, matches M4} 160 -190 0 1 0.2 0.2 {}
C {lab_wire.sym} -100 -320 0 0 {name=l2 lab=TS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -240 0 0 0 {name=M6 L=4 W=80 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {diode, half tail} -210 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 1 {name=M7 L=4 W=80 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {diode, balances M6} 160 30 0 1 0.2 0.2 {}
C {lab_pin.sym} -220 -120 0 1 {name=l3 lab=NA}
C {lab_pin.sym} 180 -120 0 0 {name=l4 lab=NB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=M8 L=4 W=160 nf=32 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {x2 into load master} 470 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -400 0 0 {name=M9 L=4 W=220 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {load master, 1/36 of a load} 470 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 0 0 0 {name=l5 lab=NA}
N -660 0 -660 30 {lab=VSS}
N -660 30 -660 80 {lab=VSS}
N -500 0 -500 30 {lab=VSS}
N -500 30 -500 80 {lab=VSS}
N -500 -400 -500 -430 {lab=VDD}
N -500 -430 -500 -480 {lab=VDD}
N -620 0 -540 0 {lab=IBN}
N -620 0 -620 -60 {lab=IBN}
N -620 -60 -660 -60 {lab=IBN}
N -660 -60 -660 -30 {lab=IBN}
N -660 -60 -660 -140 {lab=IBN}
N -740 -140 -660 -140 {lab=IBN}
N -460 -400 -460 -340 {lab=PB}
N -460 -340 -500 -340 {lab=PB}
N -500 -370 -500 -340 {lab=PB}
N -500 -340 -500 -200 {lab=PB}
N -500 -200 -500 -30 {lab=PB}
N -20 -400 -20 -430 {lab=VDD}
N -20 -430 -20 -480 {lab=VDD}
N -460 -400 -60 -400 {lab=PB}
N -20 -370 -20 -320 {lab=TS}
N -220 -320 -20 -320 {lab=TS}
N -20 -320 180 -320 {lab=TS}
N -220 -220 -220 -250 {lab=TS}
N -220 -250 -220 -320 {lab=TS}
N 180 -220 180 -250 {lab=TS}
N 180 -250 180 -320 {lab=TS}
N -360 -220 -260 -220 {lab=QCM}
N 220 -220 320 -220 {lab=VCMQ}
N -220 0 -220 30 {lab=VSS}
N -220 30 -220 80 {lab=VSS}
N 180 0 180 30 {lab=VSS}
N 180 30 180 80 {lab=VSS}
N -260 0 -260 -60 {lab=NA}
N -260 -60 -220 -60 {lab=NA}
N -220 -190 -220 -120 {lab=NA}
N -220 -120 -220 -60 {lab=NA}
N -220 -60 -220 -30 {lab=NA}
N 220 0 220 -60 {lab=NB}
N 220 -60 180 -60 {lab=NB}
N 180 -190 180 -120 {lab=NB}
N 180 -120 180 -60 {lab=NB}
N 180 -60 180 -30 {lab=NB}
N 460 0 460 30 {lab=VSS}
N 460 30 460 80 {lab=VSS}
N 460 -400 460 -430 {lab=VDD}
N 460 -430 460 -480 {lab=VDD}
N 420 -400 420 -340 {lab=VCTRL}
N 420 -340 460 -340 {lab=VCTRL}
N 460 -370 460 -340 {lab=VCTRL}
N 460 -340 460 -200 {lab=VCTRL}
N 460 -200 460 -30 {lab=VCTRL}
N 460 -200 560 -200 {lab=VCTRL}
N -800 -480 -500 -480 {lab=VDD}
N -500 -480 -20 -480 {lab=VDD}
N -20 -480 460 -480 {lab=VDD}
N -800 80 -660 80 {lab=VSS}
N -660 80 -500 80 {lab=VSS}
N -500 80 -220 80 {lab=VSS}
N -220 80 180 80 {lab=VSS}
N 180 80 460 80 {lab=VSS}
