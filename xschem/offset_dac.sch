v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 140 620 0 1 {name=M0 L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {20 uA reference} 100 660 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 620 0 0 {name=MA L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {20 uA to the drive mirror} 360 660 0 0 0.2 0.2 {}
C {ipin.sym} 40 540 0 0 {name=p10 lab=IBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 80 0 1 {name=MPA L=4 W=40 nf=8 model=pfet_01v8_lvt spiceprefix=X}
T {drive mirror diode} 330 140 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 80 0 0 {name=MPB L=4 W=50 nf=10 model=pfet_01v8_lvt spiceprefix=X}
T {25 uA into VCMD} 580 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 300 0 0 {name=l1 lab=PDA}
C {sky130_fd_pr/res_high_po.sym} 560 320 0 0 {name=RCD W=0.69 L=38.1 model=res_high_po spiceprefix=X mult=1}
T {copy of the VCMF generator} 580 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 500 0 0 {name=MVD L=0.25 W=5.3 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {input device density, 20 uA} 580 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 320 0 0 {name=RDD W=0.69 L=43.95 model=res_high_po spiceprefix=X mult=1}
T {replica drive, length set by the filter's DC gain} 820 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 500 0 0 {name=MDD L=4 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {5 uA sink} 820 545 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 320 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 780 320 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 560 400 0 0 {name=l4 lab=VXD}
C {lab_pin.sym} 800 410 0 0 {name=l5 lab=FNR}
C {lab_pin.sym} 760 500 0 0 {name=l6 lab=IBN}
C {lab_wire.sym} 680 260 0 0 {name=l7 lab=VCMD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 340 0 0 {name=MR1 L=0.25 W=9.6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {1/25 of doublet unit} 1140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 620 0 0 {name=MT1 L=4 W=128.0 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/31.25 of doublet tail} 1140 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 620 0 0 {name=l8 lab=IBN}
C {lab_pin.sym} 1240 340 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1120 560 0 0 {name=l10 lab=S1P}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 340 0 0 {name=MR2 L=0.25 W=38.4 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {1/25 of doublet 4x} 1440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 620 0 0 {name=MT2 L=4 W=128.0 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/31.25 of doublet tail} 1440 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 620 0 0 {name=l11 lab=IBN}
C {lab_pin.sym} 1540 340 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1380 340 0 0 {name=l13 lab=FNR}
C {lab_pin.sym} 1420 560 0 0 {name=l14 lab=S1N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 340 0 0 {name=MR4 L=0.25 W=9.6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {1/25 of doublet unit} 1740 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 620 0 0 {name=MT4 L=4 W=128.0 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/31.25 of doublet tail} 1740 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 620 0 0 {name=l15 lab=IBN}
C {lab_pin.sym} 1840 340 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1680 340 0 0 {name=l17 lab=FNR}
C {lab_pin.sym} 1720 560 0 0 {name=l18 lab=S2N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 340 0 0 {name=MR3 L=0.25 W=38.4 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {1/25 of doublet 4x} 2040 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 620 0 0 {name=MT3 L=4 W=128.0 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {1/31.25 of doublet tail} 2040 660 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 620 0 0 {name=l19 lab=IBN}
C {lab_pin.sym} 2140 340 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1980 340 0 0 {name=l21 lab=VCMD}
C {lab_pin.sym} 2020 560 0 0 {name=l22 lab=S2P}
C {sky130_fd_pr/res_high_po.sym} 1270 460 0 0 {name=RR1 W=1.41 L=66 model=res_high_po spiceprefix=X mult=1}
T {25 x doublet degeneration} 1200 525 0 0 0.2 0.2 {}
C {lab_pin.sym} 1250 460 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1870 460 0 1 {name=RR2 W=1.41 L=66 model=res_high_po spiceprefix=X mult=1}
T {25 x doublet degeneration} 1800 525 0 0 0.2 0.2 {}
C {lab_pin.sym} 1890 460 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 80 0 1 {name=MP1 L=4 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {low side diode} 1510 150 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 80 0 0 {name=MP2 L=4 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {copies low side} 1800 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 80 0 1 {name=MP3 L=4 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {difference current diode} 2070 150 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 80 0 0 {name=MP4 L=4 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {1:1 copy to NX} 2320 150 0 0 0.2 0.2 {}
C {lab_wire.sym} 1270 200 0 0 {name=l25 lab=DNR}
C {lab_wire.sym} 1640 240 0 0 {name=l26 lab=DPR}
C {sky130_fd_pr/nfet_01v8.sym} 2280 620 0 0 {name=MX L=8 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {8 units, sets Iu} 2320 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 420 0 0 {name=RF W=0.35 L=230 model=res_high_po spiceprefix=X mult=1}
T {gate filter, pole near 170 kHz} 2520 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 560 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
T {gate filter, 3.6 pF} 2520 610 0 0 0.2 0.2 {}
C {lab_wire.sym} 2400 360 0 0 {name=l27 lab=NX}
C {lab_pin.sym} 2500 490 0 0 {name=l28 lab=NXF}
C {lab_pin.sym} 2480 420 0 0 {name=l29 lab=VSS}
C {iopin.sym} 0 0 0 1 {name=p11 lab=VDD}
C {iopin.sym} -60 760 0 1 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 1 {name=MSN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {steer to DN} 170 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 1180 0 1 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 350 1120 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 1300 0 1 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 350 1340 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1200 0 0 {name=MSP0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {steer to DP, cascodes sink} 610 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 1480 0 0 {name=MU0 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1 unit sinks} 200 1520 0 0 0.2 0.2 {}
C {lab_wire.sym} 310 1240 0 0 {name=l30 lab=TB0}
C {ipin.sym} 480 1260 0 0 {name=p3 lab=T0}
C {lab_wire.sym} 520 1390 0 0 {name=l31 lab=G0}
C {lab_pin.sym} 140 1480 0 0 {name=l32 lab=NXF}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 1 {name=MSN1 L=0.15 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {steer to DN} 870 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1180 0 1 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 1050 1120 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1300 0 1 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 1050 1340 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1200 0 0 {name=MSP1 L=0.15 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {steer to DP, cascodes sink} 1310 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1480 0 0 {name=MU1 L=8 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
T {2 unit sinks} 900 1520 0 0 0.2 0.2 {}
C {lab_wire.sym} 1010 1240 0 0 {name=l33 lab=TB1}
C {ipin.sym} 1180 1260 0 0 {name=p4 lab=T1}
C {lab_wire.sym} 1220 1390 0 0 {name=l34 lab=G1}
C {lab_pin.sym} 840 1480 0 0 {name=l35 lab=NXF}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 1 {name=MSN2 L=0.15 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {steer to DN} 1570 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1180 0 1 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 1750 1120 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1300 0 1 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 1750 1340 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1200 0 0 {name=MSP2 L=0.15 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {steer to DP, cascodes sink} 2010 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1480 0 0 {name=MU2 L=8 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
T {4 unit sinks} 1600 1520 0 0 0.2 0.2 {}
C {lab_wire.sym} 1710 1240 0 0 {name=l36 lab=TB2}
C {ipin.sym} 1880 1260 0 0 {name=p5 lab=T2}
C {lab_wire.sym} 1920 1390 0 0 {name=l37 lab=G2}
C {lab_pin.sym} 1540 1480 0 0 {name=l38 lab=NXF}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 1 {name=MSN3 L=0.15 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {steer to DN} 2270 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 1180 0 1 {name=MIP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 2450 1120 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1300 0 1 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 2450 1340 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 1200 0 0 {name=MSP3 L=0.15 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {steer to DP, cascodes sink} 2710 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2260 1480 0 0 {name=MU3 L=8 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
T {8 unit sinks} 2300 1520 0 0 0.2 0.2 {}
C {lab_wire.sym} 2410 1240 0 0 {name=l39 lab=TB3}
C {ipin.sym} 2580 1260 0 0 {name=p6 lab=T3}
C {lab_wire.sym} 2620 1390 0 0 {name=l40 lab=G3}
C {lab_pin.sym} 2240 1480 0 0 {name=l41 lab=NXF}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 1 {name=MSN4 L=0.15 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {steer to DN} 2970 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3180 1180 0 1 {name=MIP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 3150 1120 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 1300 0 1 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 3150 1340 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3380 1200 0 0 {name=MSP4 L=0.15 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {steer to DP, cascodes sink} 3410 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2960 1480 0 0 {name=MU4 L=8 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
T {16 unit sinks} 3000 1520 0 0 0.2 0.2 {}
C {lab_wire.sym} 3110 1240 0 0 {name=l42 lab=TB4}
C {ipin.sym} 3280 1260 0 0 {name=p7 lab=T4}
C {lab_wire.sym} 3320 1390 0 0 {name=l43 lab=G4}
C {lab_pin.sym} 2940 1480 0 0 {name=l44 lab=NXF}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1200 0 1 {name=MSN5 L=0.15 W=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
T {steer to DN} 3670 1240 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3880 1180 0 1 {name=MIP5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 3850 1120 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3880 1300 0 1 {name=MIN5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 3850 1340 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4080 1200 0 0 {name=MSP5 L=0.15 W=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
T {steer to DP, cascodes sink} 4110 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3660 1480 0 0 {name=MU5 L=8 W=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
T {32 unit sinks} 3700 1520 0 0 0.2 0.2 {}
C {lab_wire.sym} 3810 1240 0 0 {name=l45 lab=TB5}
C {ipin.sym} 3980 1260 0 0 {name=p8 lab=T5}
C {lab_wire.sym} 4020 1390 0 0 {name=l46 lab=G5}
C {lab_pin.sym} 3640 1480 0 0 {name=l47 lab=NXF}
C {iopin.sym} 4370 950 0 0 {name=p1 lab=DP}
C {iopin.sym} 4370 990 0 0 {name=p2 lab=DN}
N 120 620 120 650 {lab=VSS}
N 120 650 120 760 {lab=VSS}
N 340 620 340 650 {lab=VSS}
N 340 650 340 760 {lab=VSS}
N 160 620 300 620 {lab=IBN}
N 180 620 180 540 {lab=IBN}
N 180 540 120 540 {lab=IBN}
N 120 540 120 590 {lab=IBN}
N 40 540 120 540 {lab=IBN}
N 340 80 340 50 {lab=VDD}
N 340 50 340 0 {lab=VDD}
N 560 80 560 50 {lab=VDD}
N 560 50 560 0 {lab=VDD}
N 380 80 520 80 {lab=PDA}
N 400 80 400 150 {lab=PDA}
N 400 150 340 150 {lab=PDA}
N 340 110 340 300 {lab=PDA}
N 340 300 340 590 {lab=PDA}
N 560 110 560 290 {lab=VCMD}
N 560 260 680 260 {lab=VCMD}
N 680 260 800 260 {lab=VCMD}
N 800 260 800 290 {lab=VCMD}
N 800 260 1040 260 {lab=VCMD}
N 1040 260 1040 340 {lab=VCMD}
N 1040 340 1080 340 {lab=VCMD}
N 560 350 560 400 {lab=VXD}
N 560 400 560 470 {lab=VXD}
N 520 500 500 500 {lab=VXD}
N 500 500 500 420 {lab=VXD}
N 500 420 560 420 {lab=VXD}
N 560 500 560 530 {lab=VSS}
N 560 530 560 760 {lab=VSS}
N 800 350 800 410 {lab=FNR}
N 800 410 800 470 {lab=FNR}
N 800 500 800 530 {lab=VSS}
N 800 530 800 760 {lab=VSS}
N 1120 370 1120 560 {lab=S1P}
N 1120 560 1120 590 {lab=S1P}
N 1120 620 1120 650 {lab=VSS}
N 1120 650 1120 760 {lab=VSS}
N 1120 340 1240 340 {lab=VSS}
N 1120 310 1120 200 {lab=DNR}
N 1420 370 1420 560 {lab=S1N}
N 1420 560 1420 590 {lab=S1N}
N 1420 620 1420 650 {lab=VSS}
N 1420 650 1420 760 {lab=VSS}
N 1420 340 1540 340 {lab=VSS}
N 1420 310 1420 240 {lab=DPR}
N 1720 370 1720 560 {lab=S2N}
N 1720 560 1720 590 {lab=S2N}
N 1720 620 1720 650 {lab=VSS}
N 1720 650 1720 760 {lab=VSS}
N 1720 340 1840 340 {lab=VSS}
N 1720 310 1720 240 {lab=DPR}
N 2020 370 2020 560 {lab=S2P}
N 2020 560 2020 590 {lab=S2P}
N 2020 620 2020 650 {lab=VSS}
N 2020 650 2020 760 {lab=VSS}
N 2020 340 2140 340 {lab=VSS}
N 2020 310 2020 200 {lab=DNR}
N 1120 200 1270 200 {lab=DNR}
N 1270 200 2080 200 {lab=DNR}
N 1420 240 1640 240 {lab=DPR}
N 1640 240 1720 240 {lab=DPR}
N 1270 430 1120 430 {lab=S1P}
N 1270 490 1270 510 {lab=S1N}
N 1270 510 1420 510 {lab=S1N}
N 1870 430 2020 430 {lab=S2P}
N 1870 490 1870 510 {lab=S2N}
N 1870 510 1720 510 {lab=S2N}
N 1520 80 1520 50 {lab=VDD}
N 1520 50 1520 0 {lab=VDD}
N 1780 80 1780 50 {lab=VDD}
N 1780 50 1780 0 {lab=VDD}
N 2080 80 2080 50 {lab=VDD}
N 2080 50 2080 0 {lab=VDD}
N 2300 80 2300 50 {lab=VDD}
N 2300 50 2300 0 {lab=VDD}
N 1560 80 1740 80 {lab=DPR}
N 1580 80 1580 150 {lab=DPR}
N 1580 150 1520 150 {lab=DPR}
N 1520 110 1520 240 {lab=DPR}
N 1780 110 1780 200 {lab=DNR}
N 2120 80 2260 80 {lab=DNR}
N 2140 80 2140 150 {lab=DNR}
N 2140 150 2080 150 {lab=DNR}
N 2080 110 2080 200 {lab=DNR}
N 2300 620 2300 650 {lab=VSS}
N 2300 650 2300 760 {lab=VSS}
N 2300 110 2300 590 {lab=NX}
N 2260 620 2240 620 {lab=NX}
N 2240 620 2240 540 {lab=NX}
N 2240 540 2300 540 {lab=NX}
N 2300 360 2400 360 {lab=NX}
N 2400 360 2500 360 {lab=NX}
N 2500 360 2500 390 {lab=NX}
N 2500 450 2500 490 {lab=NXF}
N 2500 490 2500 530 {lab=NXF}
N 2500 590 2500 760 {lab=VSS}
N 0 0 2800 0 {lab=VDD}
N -60 760 2500 760 {lab=VSS}
N 360 1210 360 1270 {lab=TB0}
N 360 1240 310 1240 {lab=TB0}
N 310 1240 260 1240 {lab=TB0}
N 260 1240 260 1200 {lab=TB0}
N 260 1200 220 1200 {lab=TB0}
N 400 1180 400 1300 {lab=T0}
N 400 1200 560 1200 {lab=T0}
N 500 1200 500 1260 {lab=T0}
N 500 1260 480 1260 {lab=T0}
N 360 1180 360 1150 {lab=VDD}
N 360 1150 360 900 {lab=VDD}
N 360 1300 360 1330 {lab=VSS}
N 360 1330 360 1600 {lab=VSS}
N 180 1170 180 990 {lab=DN}
N 600 1170 600 950 {lab=DP}
N 180 1230 180 1450 {lab=G0}
N 600 1230 600 1390 {lab=G0}
N 600 1390 520 1390 {lab=G0}
N 520 1390 180 1390 {lab=G0}
N 180 1480 180 1510 {lab=VSS}
N 180 1510 180 1600 {lab=VSS}
N 180 1200 70 1200 {lab=VSS}
N 70 1200 70 1600 {lab=VSS}
N 600 1200 720 1200 {lab=VSS}
N 720 1200 720 1600 {lab=VSS}
N 1060 1210 1060 1270 {lab=TB1}
N 1060 1240 1010 1240 {lab=TB1}
N 1010 1240 960 1240 {lab=TB1}
N 960 1240 960 1200 {lab=TB1}
N 960 1200 920 1200 {lab=TB1}
N 1100 1180 1100 1300 {lab=T1}
N 1100 1200 1260 1200 {lab=T1}
N 1200 1200 1200 1260 {lab=T1}
N 1200 1260 1180 1260 {lab=T1}
N 1060 1180 1060 1150 {lab=VDD}
N 1060 1150 1060 900 {lab=VDD}
N 1060 1300 1060 1330 {lab=VSS}
N 1060 1330 1060 1600 {lab=VSS}
N 880 1170 880 990 {lab=DN}
N 1300 1170 1300 950 {lab=DP}
N 880 1230 880 1450 {lab=G1}
N 1300 1230 1300 1390 {lab=G1}
N 1300 1390 1220 1390 {lab=G1}
N 1220 1390 880 1390 {lab=G1}
N 880 1480 880 1510 {lab=VSS}
N 880 1510 880 1600 {lab=VSS}
N 880 1200 770 1200 {lab=VSS}
N 770 1200 770 1600 {lab=VSS}
N 1300 1200 1420 1200 {lab=VSS}
N 1420 1200 1420 1600 {lab=VSS}
N 1760 1210 1760 1270 {lab=TB2}
N 1760 1240 1710 1240 {lab=TB2}
N 1710 1240 1660 1240 {lab=TB2}
N 1660 1240 1660 1200 {lab=TB2}
N 1660 1200 1620 1200 {lab=TB2}
N 1800 1180 1800 1300 {lab=T2}
N 1800 1200 1960 1200 {lab=T2}
N 1900 1200 1900 1260 {lab=T2}
N 1900 1260 1880 1260 {lab=T2}
N 1760 1180 1760 1150 {lab=VDD}
N 1760 1150 1760 900 {lab=VDD}
N 1760 1300 1760 1330 {lab=VSS}
N 1760 1330 1760 1600 {lab=VSS}
N 1580 1170 1580 990 {lab=DN}
N 2000 1170 2000 950 {lab=DP}
N 1580 1230 1580 1450 {lab=G2}
N 2000 1230 2000 1390 {lab=G2}
N 2000 1390 1920 1390 {lab=G2}
N 1920 1390 1580 1390 {lab=G2}
N 1580 1480 1580 1510 {lab=VSS}
N 1580 1510 1580 1600 {lab=VSS}
N 1580 1200 1470 1200 {lab=VSS}
N 1470 1200 1470 1600 {lab=VSS}
N 2000 1200 2120 1200 {lab=VSS}
N 2120 1200 2120 1600 {lab=VSS}
N 2460 1210 2460 1270 {lab=TB3}
N 2460 1240 2410 1240 {lab=TB3}
N 2410 1240 2360 1240 {lab=TB3}
N 2360 1240 2360 1200 {lab=TB3}
N 2360 1200 2320 1200 {lab=TB3}
N 2500 1180 2500 1300 {lab=T3}
N 2500 1200 2660 1200 {lab=T3}
N 2600 1200 2600 1260 {lab=T3}
N 2600 1260 2580 1260 {lab=T3}
N 2460 1180 2460 1150 {lab=VDD}
N 2460 1150 2460 900 {lab=VDD}
N 2460 1300 2460 1330 {lab=VSS}
N 2460 1330 2460 1600 {lab=VSS}
N 2280 1170 2280 990 {lab=DN}
N 2700 1170 2700 950 {lab=DP}
N 2280 1230 2280 1450 {lab=G3}
N 2700 1230 2700 1390 {lab=G3}
N 2700 1390 2620 1390 {lab=G3}
N 2620 1390 2280 1390 {lab=G3}
N 2280 1480 2280 1510 {lab=VSS}
N 2280 1510 2280 1600 {lab=VSS}
N 2280 1200 2170 1200 {lab=VSS}
N 2170 1200 2170 1600 {lab=VSS}
N 2700 1200 2820 1200 {lab=VSS}
N 2820 1200 2820 1600 {lab=VSS}
N 3160 1210 3160 1270 {lab=TB4}
N 3160 1240 3110 1240 {lab=TB4}
N 3110 1240 3060 1240 {lab=TB4}
N 3060 1240 3060 1200 {lab=TB4}
N 3060 1200 3020 1200 {lab=TB4}
N 3200 1180 3200 1300 {lab=T4}
N 3200 1200 3360 1200 {lab=T4}
N 3300 1200 3300 1260 {lab=T4}
N 3300 1260 3280 1260 {lab=T4}
N 3160 1180 3160 1150 {lab=VDD}
N 3160 1150 3160 900 {lab=VDD}
N 3160 1300 3160 1330 {lab=VSS}
N 3160 1330 3160 1600 {lab=VSS}
N 2980 1170 2980 990 {lab=DN}
N 3400 1170 3400 950 {lab=DP}
N 2980 1230 2980 1450 {lab=G4}
N 3400 1230 3400 1390 {lab=G4}
N 3400 1390 3320 1390 {lab=G4}
N 3320 1390 2980 1390 {lab=G4}
N 2980 1480 2980 1510 {lab=VSS}
N 2980 1510 2980 1600 {lab=VSS}
N 2980 1200 2870 1200 {lab=VSS}
N 2870 1200 2870 1600 {lab=VSS}
N 3400 1200 3520 1200 {lab=VSS}
N 3520 1200 3520 1600 {lab=VSS}
N 3860 1210 3860 1270 {lab=TB5}
N 3860 1240 3810 1240 {lab=TB5}
N 3810 1240 3760 1240 {lab=TB5}
N 3760 1240 3760 1200 {lab=TB5}
N 3760 1200 3720 1200 {lab=TB5}
N 3900 1180 3900 1300 {lab=T5}
N 3900 1200 4060 1200 {lab=T5}
N 4000 1200 4000 1260 {lab=T5}
N 4000 1260 3980 1260 {lab=T5}
N 3860 1180 3860 1150 {lab=VDD}
N 3860 1150 3860 900 {lab=VDD}
N 3860 1300 3860 1330 {lab=VSS}
N 3860 1330 3860 1600 {lab=VSS}
N 3680 1170 3680 990 {lab=DN}
N 4100 1170 4100 950 {lab=DP}
N 3680 1230 3680 1450 {lab=G5}
N 4100 1230 4100 1390 {lab=G5}
N 4100 1390 4020 1390 {lab=G5}
N 4020 1390 3680 1390 {lab=G5}
N 3680 1480 3680 1510 {lab=VSS}
N 3680 1510 3680 1600 {lab=VSS}
N 3680 1200 3570 1200 {lab=VSS}
N 3570 1200 3570 1600 {lab=VSS}
N 4100 1200 4220 1200 {lab=VSS}
N 4220 1200 4220 1600 {lab=VSS}
N 360 900 3860 900 {lab=VDD}
N 2800 0 2800 900 {lab=VDD}
N 180 990 4370 990 {lab=DN}
N 600 950 4370 950 {lab=DP}
N -60 760 -60 1600 {lab=VSS}
N -60 1600 4220 1600 {lab=VSS}
