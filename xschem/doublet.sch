v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=FP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=FN}
C {iopin.sym} -400 80 0 0 {name=p3 lab=DP}
C {iopin.sym} -400 120 0 0 {name=p4 lab=DN}
C {opin.sym} -400 160 0 0 {name=p5 lab=QP}
C {opin.sym} -400 200 0 0 {name=p6 lab=QN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCTRL}
C {opin.sym} -400 280 0 0 {name=p8 lab=QCM}
C {ipin.sym} -400 320 0 0 {name=p9 lab=IBN}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IBN diode, tail density} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=0.25 W=240 nf=48 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=DN}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=S1P}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=FP}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {unit, 0.9 mA near VGS 0.66 V} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M2 L=0.25 W=960 nf=192 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=DP}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=S1N}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=FN}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {4 units, built-in offset} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M3 L=0.25 W=960 nf=192 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=DN}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=S2P}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=FP}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {4 units, opposed offset} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 L=0.25 W=240 nf=48 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=DP}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=S2N}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=FN}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {unit, matches M1} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R1 W=5.73 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 lab=S1P}
C {lab_pin.sym} 1500 30 0 0 {name=l22 lab=S1N}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=VSS}
T {580 ohm, sets Gm and IM3} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R2 W=5.73 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l24 lab=S2P}
C {lab_pin.sym} 1800 30 0 0 {name=l25 lab=S2N}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=VSS}
T {580 ohm, sets Gm and IM3} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MT1 L=4 W=3200 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l27 lab=S1P}
C {lab_pin.sym} 2120 30 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=BL}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=VSS}
T {1 mA tail, 4 um for 1/f} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MT2 L=4 W=3200 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l31 lab=S1N}
C {lab_pin.sym} 20 280 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} -20 250 0 0 {name=l33 lab=BL}
C {lab_pin.sym} 20 250 0 0 {name=l34 lab=VSS}
T {1 mA tail, 4 um for 1/f} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MT3 L=4 W=3200 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l35 lab=S2P}
C {lab_pin.sym} 320 280 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 280 250 0 0 {name=l37 lab=BL}
C {lab_pin.sym} 320 250 0 0 {name=l38 lab=VSS}
T {1 mA tail, 4 um for 1/f} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MT4 L=4 W=3200 nf=160 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l39 lab=S2N}
C {lab_pin.sym} 620 280 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 580 250 0 0 {name=l41 lab=BL}
C {lab_pin.sym} 620 250 0 0 {name=l42 lab=VSS}
T {1 mA tail, 4 um for 1/f} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 250 0 0 {name=ML1 L=4 W=8000 nf=400 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 920 280 0 0 {name=l44 lab=DP}
C {lab_pin.sym} 880 250 0 0 {name=l45 lab=VCTRL}
C {lab_pin.sym} 920 250 0 0 {name=l46 lab=VDD}
T {3.6 mA load, low VDSAT} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=ML2 L=4 W=8000 nf=400 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 280 0 0 {name=l48 lab=DN}
C {lab_pin.sym} 1180 250 0 0 {name=l49 lab=VCTRL}
C {lab_pin.sym} 1220 250 0 0 {name=l50 lab=VDD}
T {3.6 mA load, low VDSAT} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 250 0 0 {name=MF1 L=0.5 W=800 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l51 lab=DP}
C {lab_pin.sym} 1520 280 0 0 {name=l52 lab=QP}
C {lab_pin.sym} 1480 250 0 0 {name=l53 lab=FB}
C {lab_pin.sym} 1520 250 0 0 {name=l54 lab=VDD}
T {fold, VSG ~0.7 V at 1.6 mA} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 250 0 0 {name=MF2 L=0.5 W=800 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l55 lab=DN}
C {lab_pin.sym} 1820 280 0 0 {name=l56 lab=QN}
C {lab_pin.sym} 1780 250 0 0 {name=l57 lab=FB}
C {lab_pin.sym} 1820 250 0 0 {name=l58 lab=VDD}
T {fold, VSG ~0.7 V at 1.6 mA} 1840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=MS1 L=4 W=5120 nf=256 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=l59 lab=QP}
C {lab_pin.sym} 2120 280 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 2080 250 0 0 {name=l61 lab=BL}
C {lab_pin.sym} 2120 250 0 0 {name=l62 lab=VSS}
T {1.6 mA sink, covers the swing} 2140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MS2 L=4 W=5120 nf=256 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l63 lab=QN}
C {lab_pin.sym} 20 530 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=BL}
C {lab_pin.sym} 20 500 0 0 {name=l66 lab=VSS}
T {1.6 mA sink, covers the swing} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=R3 W=1.41 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 300 530 0 0 {name=l68 lab=DR}
C {lab_pin.sym} 280 500 0 0 {name=l69 lab=VSS}
T {sets D at VDD - 0.45 V} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MF3 L=0.5 W=20.0 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l70 lab=DR}
C {lab_pin.sym} 620 530 0 0 {name=l71 lab=FB}
C {lab_pin.sym} 580 500 0 0 {name=l72 lab=FB}
C {lab_pin.sym} 620 500 0 0 {name=l73 lab=VDD}
T {fold replica, 1/40} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MB1 L=4 W=128 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l74 lab=FB}
C {lab_pin.sym} 920 530 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 880 500 0 0 {name=l76 lab=BL}
C {lab_pin.sym} 920 500 0 0 {name=l77 lab=VSS}
T {2 x IBN for replica} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R4 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l78 lab=QP}
C {lab_pin.sym} 1200 530 0 0 {name=l79 lab=QCM}
C {lab_pin.sym} 1180 500 0 0 {name=l80 lab=VSS}
T {CM sense, 48 kohm} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 500 0 0 {name=R5 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 470 0 0 {name=l81 lab=QN}
C {lab_pin.sym} 1500 530 0 0 {name=l82 lab=QCM}
C {lab_pin.sym} 1480 500 0 0 {name=l83 lab=VSS}
T {CM sense, 48 kohm} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l84 lab=QP}
C {lab_pin.sym} 1800 530 0 0 {name=l85 lab=VCTRL}
T {5.4 pF, CM loop Miller} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 500 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l86 lab=QN}
C {lab_pin.sym} 2100 530 0 0 {name=l87 lab=VCTRL}
T {5.4 pF, CM loop Miller} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MX L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l88 lab=PR}
C {lab_pin.sym} 20 780 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} -20 750 0 0 {name=l90 lab=IBN}
C {lab_pin.sym} 20 750 0 0 {name=l91 lab=VSS}
T {copies IBN, 20 uA} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 750 0 0 {name=MP1 L=4 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 320 780 0 0 {name=l93 lab=PR}
C {lab_pin.sym} 280 750 0 0 {name=l94 lab=PR}
C {lab_pin.sym} 320 750 0 0 {name=l95 lab=VDD}
T {lvt, headroom for MX at ss} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 750 0 0 {name=MP2 L=4 W=400 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 620 780 0 0 {name=l97 lab=BL}
C {lab_pin.sym} 580 750 0 0 {name=l98 lab=PR}
C {lab_pin.sym} 620 750 0 0 {name=l99 lab=VDD}
T {x10 of MP1, fast BL charge} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MD L=4 W=640 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l100 lab=BL}
C {lab_pin.sym} 920 780 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 880 750 0 0 {name=l102 lab=BL}
C {lab_pin.sym} 920 750 0 0 {name=l103 lab=VSS}
T {tail fingers and density, 200 uA} 940 790 0 0 0.2 0.2 {}
