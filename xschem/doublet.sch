v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {doublet: loads and fold above, the two 1:4 pairs in the middle on split tails, sinks at Q, bias at the right} -1000 -820 0 0 0.3 0.3 {}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=FP}
C {ipin.sym} 400 -160 0 0 {name=p2 lab=FN}
C {iopin.sym} -700 -530 0 0 {name=p3 lab=DP}
C {iopin.sym} 740 -510 0 0 {name=p4 lab=DN}
C {opin.sym} -960 -340 0 0 {name=p5 lab=QP}
C {opin.sym} 960 -340 0 0 {name=p6 lab=QN}
C {ipin.sym} -720 -740 0 0 {name=p7 lab=VCTRL}
C {opin.sym} -960 -90 0 0 {name=p8 lab=QCM}
C {ipin.sym} 1020 200 0 0 {name=p9 lab=IBN}
C {iopin.sym} 1200 -740 0 0 {name=p10 lab=VDD}
C {iopin.sym} 1200 -700 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -620 0 0 {name=ML1 L=4 W=8000 nf=400 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -650 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -580 -620 0 0 {name=l2 lab=VDD}
T {3.6 mA load, low VDSAT} -500 -625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -620 0 0 {name=ML2 L=4 W=8000 nf=400 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -650 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 620 -620 0 0 {name=l4 lab=VDD}
T {3.6 mA load, low VDSAT} 350 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -430 0 0 {name=MF1 L=0.5 W=800 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l5 lab=VDD}
T {fold, VSG ~0.7 V at 1.6 mA} -500 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -430 0 0 {name=MF2 L=0.5 W=800 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l6 lab=VDD}
T {fold, VSG ~0.7 V at 1.6 mA} 350 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -250 0 0 {name=MS1 L=4 W=5824 nf=256 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -250 0 0 {name=l7 lab=VSS}
T {1.6 mA, covers the swing} -500 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=MS2 L=4 W=5824 nf=256 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -250 0 0 {name=l8 lab=VSS}
T {1.6 mA, covers the swing} 350 -275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 0 0 0 {name=M1 L=0.25 W=240 nf=48 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 0 0 0 {name=l13 lab=VSS}
T {unit, 0.9 mA near VGS 0.66 V} -390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=M2 L=0.25 W=960 nf=192 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 0 0 0 {name=l14 lab=VSS}
T {4 units, built-in offset} -160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M3 L=0.25 W=960 nf=192 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 0 0 0 {name=l15 lab=VSS}
T {4 units, opposed offset} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M4 L=0.25 W=240 nf=48 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VSS}
T {unit, matches M1} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 100 0 0 {name=R1 W=5.73 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 100 0 0 {name=l17 lab=VSS}
T {580 ohm, sets Gm and IM3} -240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 100 0 0 {name=R2 W=5.73 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 100 0 0 {name=l18 lab=VSS}
T {580 ohm, sets Gm and IM3} 160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MT1 L=4 W=4000 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} -280 200 0 0 {name=l20 lab=VSS}
T {1.1 mA, wide for headroom at slow_hot} -360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=MT2 L=4 W=4000 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 230 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -80 200 0 0 {name=l22 lab=VSS}
T {1.1 mA, wide for headroom at slow_hot} -160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MT3 L=4 W=4000 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l24 lab=VSS}
T {1.1 mA, wide for headroom at slow_hot} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MT4 L=4 W=4000 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l26 lab=VSS}
T {1.1 mA, wide for headroom at slow_hot} 240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
T {5.4 pF, CM loop Miller} -790 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -300 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
T {5.4 pF, CM loop Miller} 700 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -880 -300 0 0 {name=R4 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -900 -300 0 0 {name=l27 lab=VSS}
T {CM sense, 48 kohm} -980 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 -300 0 0 {name=R5 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 -300 0 0 {name=l28 lab=VSS}
T {CM sense, 48 kohm} 900 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -650 0 0 {name=R3 W=1.41 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -680 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1000 -650 0 0 {name=l30 lab=VSS}
T {sets D at VDD - 0.45 V} 1130 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -560 0 0 {name=MF3 L=0.5 W=20.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -560 0 0 {name=l31 lab=VDD}
T {fold replica, 1/40} 1110 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -420 0 0 {name=MB1 L=4 W=145.6 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -390 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1020 -420 0 0 {name=l33 lab=VSS}
T {2 x IBN for replica} 1110 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M0 L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l35 lab=VSS}
T {IBN diode, tail density} 900 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 300 0 0 {name=MX L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 330 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 1170 300 0 0 {name=l37 lab=VSS}
T {copies IBN, 20 uA} 1110 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 100 0 0 {name=MP1 L=4 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 70 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1170 100 0 0 {name=l39 lab=VDD}
T {lvt, headroom for MX at ss} 1090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=MP2 L=4 W=400 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1320 100 0 0 {name=l41 lab=VDD}
T {x10 of MP1, fast BL charge} 1280 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MD L=4 W=728 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 330 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1320 300 0 0 {name=l43 lab=VSS}
T {tail and sink reference, 220 uA} 1280 470 0 0 0.2 0.2 {}
N -580 -590 -580 -460 {lab=DP}
N -700 -530 -580 -530 {lab=DP}
N -580 -530 320 -530 {lab=DP}
N -80 -30 -80 -530 {lab=DP}
N 320 -30 320 -530 {lab=DP}
N 620 -590 620 -460 {lab=DN}
N -280 -510 620 -510 {lab=DN}
N 620 -510 740 -510 {lab=DN}
N -280 -30 -280 -510 {lab=DN}
N 120 -30 120 -510 {lab=DN}
N -720 -740 -720 -700 {lab=VCTRL}
N -720 -700 720 -700 {lab=VCTRL}
N -620 -620 -660 -620 {lab=VCTRL}
N -660 -620 -660 -700 {lab=VCTRL}
N 580 -620 560 -620 {lab=VCTRL}
N 560 -620 560 -700 {lab=VCTRL}
N -760 -270 -720 -270 {lab=VCTRL}
N -720 -270 -720 -700 {lab=VCTRL}
N 760 -270 720 -270 {lab=VCTRL}
N 720 -270 720 -700 {lab=VCTRL}
N -650 -380 960 -380 {lab=FB}
N -620 -430 -650 -430 {lab=FB}
N -650 -430 -650 -380 {lab=FB}
N 580 -430 560 -430 {lab=FB}
N 560 -430 560 -380 {lab=FB}
N 980 -560 960 -560 {lab=FB}
N 960 -560 960 -380 {lab=FB}
N 960 -500 1020 -500 {lab=FB}
N 1020 -530 1020 -450 {lab=FB}
N 1020 -620 1020 -590 {lab=DR}
N -580 -400 -580 -280 {lab=QP}
N -960 -340 -580 -340 {lab=QP}
N -760 -340 -760 -330 {lab=QP}
N -880 -340 -880 -330 {lab=QP}
N 620 -400 620 -280 {lab=QN}
N 620 -340 960 -340 {lab=QN}
N 760 -340 760 -330 {lab=QN}
N 880 -340 880 -330 {lab=QN}
N -880 -270 -880 -90 {lab=QCM}
N 880 -270 880 -90 {lab=QCM}
N -960 -90 880 -90 {lab=QCM}
N -400 -130 80 -130 {lab=FP}
N -320 0 -320 -130 {lab=FP}
N 80 0 80 -130 {lab=FP}
N -120 -160 400 -160 {lab=FN}
N -120 0 -120 -160 {lab=FN}
N 280 0 280 -160 {lab=FN}
N -280 30 -280 170 {lab=S1P}
N -280 70 -180 70 {lab=S1P}
N -80 30 -80 170 {lab=S1N}
N -180 130 -80 130 {lab=S1N}
N 120 30 120 170 {lab=S2P}
N 120 70 220 70 {lab=S2P}
N 320 30 320 170 {lab=S2N}
N 220 130 320 130 {lab=S2N}
N -320 200 -320 380 {lab=BL}
N -120 200 -120 380 {lab=BL}
N 80 200 80 380 {lab=BL}
N 280 200 280 380 {lab=BL}
N -320 380 1260 380 {lab=BL}
N 980 -420 940 -420 {lab=BL}
N 940 -420 940 -60 {lab=BL}
N 940 -60 940 380 {lab=BL}
N 1320 130 1320 270 {lab=BL}
N 1280 300 1260 300 {lab=BL}
N 1260 300 1260 250 {lab=BL}
N 1260 250 1320 250 {lab=BL}
N 1260 300 1260 380 {lab=BL}
N -660 -60 940 -60 {lab=BL}
N -620 -250 -660 -250 {lab=BL}
N -660 -250 -660 -60 {lab=BL}
N 580 -250 560 -250 {lab=BL}
N 560 -250 560 -60 {lab=BL}
N 1020 270 1020 200 {lab=IBN}
N 980 300 960 300 {lab=IBN}
N 960 300 960 250 {lab=IBN}
N 960 250 1020 250 {lab=IBN}
N 1020 250 1100 250 {lab=IBN}
N 1100 250 1100 300 {lab=IBN}
N 1100 300 1130 300 {lab=IBN}
N 1170 130 1170 270 {lab=PR}
N 1130 100 1110 100 {lab=PR}
N 1110 100 1110 200 {lab=PR}
N 1110 200 1170 200 {lab=PR}
N 1170 200 1260 200 {lab=PR}
N 1280 100 1260 100 {lab=PR}
N 1260 100 1260 200 {lab=PR}
C {lab_pin.sym} -280 170 0 0 {name=l49 lab=S1P}
C {lab_pin.sym} -80 170 0 0 {name=l50 lab=S1N}
C {lab_pin.sym} 120 170 0 0 {name=l51 lab=S2P}
C {lab_pin.sym} 320 170 0 0 {name=l52 lab=S2N}
C {lab_pin.sym} 1260 380 0 0 {name=l53 lab=BL}
C {lab_pin.sym} -660 -60 0 0 {name=l54 lab=BL}
C {lab_pin.sym} -650 -380 0 0 {name=l55 lab=FB}
C {lab_pin.sym} 1020 -620 0 0 {name=l56 lab=DR}
C {lab_pin.sym} 1110 200 0 0 {name=l57 lab=PR}
C {lab_pin.sym} -580 -220 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 620 -220 0 0 {name=l59 lab=VSS}
