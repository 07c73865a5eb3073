v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 2780 240 0 0 {name=p0 lab=VCMF}
C {opin.sym} 2220 645 0 0 {name=p1 lab=VCMQ}
C {opin.sym} 1660 170 0 0 {name=p2 lab=IBF1}
C {opin.sym} 1900 170 0 0 {name=p3 lab=IBF2}
C {opin.sym} 2040 1200 0 0 {name=p4 lab=IBGM}
C {opin.sym} 3100 1200 0 0 {name=p5 lab=IBCM}
C {opin.sym} 2560 1200 0 0 {name=p6 lab=IBDAC}
C {iopin.sym} 60 0 0 1 {name=p7 lab=VDD}
C {iopin.sym} 100 860 0 1 {name=p8 lab=VSS}
T {bias: current references, VCM levels} 60 -160 0 0 0.3 0.3 {}
T {start-up} 330 -70 0 0 0.25 0.25 {}
T {constant-gm core} 1080 -70 0 0 0.25 0.25 {}
T {OTA tail currents} 1600 -70 0 0 0.25 0.25 {}
T {VCMQ divider} 2040 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MS1 L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, under 1 uA} 530 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 270 0 1 {name=MS2 L=0.5 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {releases start-up once VBN rises} 530 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 420 0 1 {name=MS3 L=1 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {pulls VBP down while the core is off} 350 455 0 1 0.2 0.2 {}
C {lab_pin.sym} 480 100 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l2 lab=SX}
C {lab_pin.sym} 360 350 0 0 {name=l3 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 1 {name=MP1 L=2 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
T {core mirror} 1010 135 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 270 0 1 {name=MN1 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
T {core diode, moderate inversion} 1010 305 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MP2 L=2 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
T {core mirror diode} 1330 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 270 0 0 {name=MN2 L=2 W=16 nf=4 model=nfet_01v8 spiceprefix=X}
T {4x MN1 sets the gm} 1330 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 420 0 0 {name=RB W=0.69 L=12 model=res_high_po spiceprefix=X mult=1}
T {sets 20 uA in the core} 1335 455 0 0 0.2 0.2 {}
C {lab_pin.sym} 1090 235 0 1 {name=l4 lab=VBN}
C {lab_pin.sym} 1250 140 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 1410 270 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 1320 345 0 1 {name=l7 lab=RS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MO1 L=2 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
T {constant-gm 1/4 to ota1} 1630 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 100 0 0 {name=MO2 L=2 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
T {constant-gm 1/4 to ota2} 1870 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 60 0 0 {name=RQ10 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 150 0 0 {name=RQ9 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 240 0 0 {name=RQ8 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 330 0 0 {name=RQ7 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 420 0 0 {name=RQ6 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 510 0 0 {name=RQ5 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 600 0 0 {name=RQ4 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 690 0 0 {name=RQ2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 780 0 0 {name=RQ1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
T {2 of 9 equal units, VCMQ = 0.22 VDD for switch overdrive} 2210 774 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 105 0 1 {name=l8 lab=QT6}
C {lab_pin.sym} 2100 195 0 1 {name=l9 lab=QT5}
C {lab_pin.sym} 2100 285 0 1 {name=l10 lab=QT4}
C {lab_pin.sym} 2100 375 0 1 {name=l11 lab=QT3}
C {lab_pin.sym} 2100 465 0 1 {name=l12 lab=QT2}
C {lab_pin.sym} 2100 555 0 1 {name=l13 lab=QT1}
C {lab_pin.sym} 2100 735 0 1 {name=l14 lab=QB1}
T {start-up} 280 960 0 0 0.25 0.25 {}
T {PTAT core} 970 960 0 0 0.25 0.25 {}
T {CTAT branch} 1490 960 0 0 0.25 0.25 {}
T {PTAT + CTAT output mirrors} 1760 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1130 0 0 {name=MZS1 L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, under 1 uA} 270 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1300 0 0 {name=MZS2 L=4 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {L 4: releases start-up once ZGA rises, not at its off-state float} 270 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1300 0 0 {name=MZS3 L=1 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
T {pulls ZPB down while the core is off} 530 1335 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 1130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 1300 0 0 {name=l16 lab=ZGA}
C {lab_pin.sym} 440 1260 0 0 {name=l17 lab=ZSX}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1130 0 1 {name=MZB L=6 W=96 nf=12 model=pfet_01v8_lvt spiceprefix=X}
T {feeds RZ1, weak inversion at ss -40 C} 870 1165 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 880 1450 0 1 {name=RZ1 W=0.69 L=24 model=res_high_po spiceprefix=X mult=1}
T {VT ln 8 across it, 5 uA PTAT} 865 1485 0 1 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 900 1590 0 1 {name=QZ2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
T {8 emitters} 860 1628 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 1130 0 0 {name=MZA L=6 W=96 nf=12 model=pfet_01v8_lvt spiceprefix=X}
T {reference mirror, 6 um for supply rejection} 1190 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 1300 0 0 {name=MZ1 L=4 W=160 nf=8 model=nfet_01v8_lvt spiceprefix=X}
T {weak inversion, so VGS1 = VGS2} 1190 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1160 1450 0 0 {name=QZ1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
T {unit emitter} 1190 1498 0 0 0.2 0.2 {}
C {lab_pin.sym} 950 1170 0 1 {name=l18 lab=ZPB}
C {lab_pin.sym} 1110 1260 0 0 {name=l19 lab=ZGA}
C {lab_pin.sym} 1290 1300 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 880 1375 0 0 {name=l22 lab=ZB}
C {lab_pin.sym} 880 1520 0 0 {name=l23 lab=ZE2}
C {lab_pin.sym} 1180 1375 0 1 {name=l24 lab=ZA}
T {holds ZA = ZB} 560 1735 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1830 0 1 {name=MAL2 L=4 W=10 nf=2 model=pfet_01v8_lvt spiceprefix=X}
T {mirror load, diode} 650 1865 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1830 0 0 {name=MAL1 L=4 W=10 nf=2 model=pfet_01v8_lvt spiceprefix=X}
T {mirror load, drives ZPB} 870 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1970 0 1 {name=MA2 L=4 W=40 nf=8 model=nfet_01v8_lvt spiceprefix=X}
T {amplifier input, ZB side} 650 2005 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1970 0 0 {name=MA1 L=4 W=40 nf=8 model=nfet_01v8_lvt spiceprefix=X}
T {amplifier input, ZA side} 870 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 2110 0 0 {name=MAT L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
T {tail from constant-gm VBN} 770 2145 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1780 0 0 {name=la1 lab=VDD}
C {lab_pin.sym} 740 1900 0 1 {name=la2 lab=ZAD}
C {lab_pin.sym} 700 1970 0 1 {name=la3 lab=ZB}
C {lab_pin.sym} 820 1970 0 0 {name=la4 lab=ZA}
C {lab_pin.sym} 550 1970 0 0 {name=la5 lab=VSS}
C {lab_pin.sym} 970 1970 0 1 {name=la6 lab=VSS}
C {lab_pin.sym} 760 2055 0 1 {name=la7 lab=ZAT}
C {lab_pin.sym} 720 2110 0 0 {name=la8 lab=VBN}
C {lab_pin.sym} 760 2170 0 0 {name=la9 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 1130 0 0 {name=MZC L=6 W=192 nf=24 model=pfet_01v8_lvt spiceprefix=X}
T {CTAT mirror diode} 1570 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 1300 0 0 {name=MZ5 L=4 W=360 nf=18 model=nfet_01v8_lvt spiceprefix=X}
T {copies VBE onto RZ2} 1570 1335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 1450 0 0 {name=RZ2 W=0.69 L=170 model=res_high_po spiceprefix=X mult=1}
T {VBE / RZ2, sized for a flat I x R} 1575 1485 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1170 0 0 {name=l25 lab=ZPC}
C {lab_pin.sym} 1670 1300 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1560 1375 0 1 {name=l27 lab=ZC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 1130 0 0 {name=MOG2 L=6 W=275.2 nf=24 model=pfet_01v8_lvt spiceprefix=X}
T {CTAT half} 1790 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 1130 0 0 {name=MOG1 L=6 W=137.6 nf=12 model=pfet_01v8_lvt spiceprefix=X}
T {PTAT half of 20 uA to doublet} 2010 1165 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 1130 0 0 {name=l28 lab=ZPB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 1130 0 0 {name=MOD2 L=6 W=275.2 nf=24 model=pfet_01v8_lvt spiceprefix=X}
T {CTAT half} 2310 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1130 0 0 {name=MOD1 L=6 W=137.6 nf=12 model=pfet_01v8_lvt spiceprefix=X}
T {PTAT half of 20 uA to offset_dac} 2530 1165 0 0 0.2 0.2 {}
C {lab_pin.sym} 2480 1130 0 0 {name=l29 lab=ZPB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 1130 0 0 {name=MOC2 L=6 W=290.5 nf=24 model=pfet_01v8_lvt spiceprefix=X}
T {CTAT half} 2850 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 1130 0 0 {name=MOC1 L=6 W=145.2 nf=12 model=pfet_01v8_lvt spiceprefix=X}
T {PTAT half of 21 uA to load_cmfb, tracks the load current} 3070 1165 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 1130 0 0 {name=l30 lab=ZPB}
T {VCMF generator} 2460 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 100 0 0 {name=MOV2 L=6 W=300 nf=24 model=pfet_01v8_lvt spiceprefix=X}
T {CTAT half} 2490 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2680 100 0 0 {name=MOV1 L=6 W=150 nf=12 model=pfet_01v8_lvt spiceprefix=X}
T {PTAT half of 22 uA into VCMF} 2710 135 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 100 0 0 {name=l31 lab=ZPB}
C {lab_pin.sym} 2440 100 0 0 {name=l32 lab=ZPC}
C {sky130_fd_pr/res_high_po.sym} 2700 420 0 0 {name=RCM W=0.69 L=35 model=res_high_po spiceprefix=X mult=1}
T {0.37 V at 22 uA, from both headroom limits} 2715 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 560 0 0 {name=MV L=0.25 W=5.3 nf=1 model=nfet_01v8_lvt spiceprefix=X}
T {narrow input device density, 22 uA} 2710 595 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 490 0 1 {name=l33 lab=VX}
N 520 70 520 0 {lab=VDD}
N 520 100 520 70 {lab=VDD}
N 520 130 520 190 {lab=SX}
N 520 190 520 240 {lab=SX}
N 520 190 420 190 {lab=SX}
N 420 190 420 300 {lab=SX}
N 420 300 420 420 {lab=SX}
N 420 420 400 420 {lab=SX}
N 520 270 520 300 {lab=VSS}
N 520 300 520 860 {lab=VSS}
N 560 270 600 270 {lab=VBN}
N 600 270 600 170 {lab=VBN}
N 360 420 360 450 {lab=VSS}
N 360 450 360 860 {lab=VSS}
N 360 390 360 350 {lab=VBP}
N 1020 70 1020 0 {lab=VDD}
N 1020 100 1020 70 {lab=VDD}
N 1320 70 1320 0 {lab=VDD}
N 1320 100 1320 70 {lab=VDD}
N 1020 270 1020 300 {lab=VSS}
N 1020 300 1020 860 {lab=VSS}
N 1020 130 1020 170 {lab=VBN}
N 1020 170 1020 200 {lab=VBN}
N 1020 200 1020 240 {lab=VBN}
N 1060 270 1090 270 {lab=VBN}
N 1090 270 1280 270 {lab=VBN}
N 1090 270 1090 235 {lab=VBN}
N 1090 235 1090 200 {lab=VBN}
N 1090 200 1020 200 {lab=VBN}
N 600 170 1020 170 {lab=VBN}
N 1060 100 1250 100 {lab=VBP}
N 1250 100 1280 100 {lab=VBP}
N 1250 100 1250 140 {lab=VBP}
N 1250 140 1250 180 {lab=VBP}
N 1250 180 1320 180 {lab=VBP}
N 1320 130 1320 180 {lab=VBP}
N 1320 180 1320 210 {lab=VBP}
N 1320 210 1320 240 {lab=VBP}
N 1320 270 1410 270 {lab=VSS}
N 1320 300 1320 345 {lab=RS}
N 1320 345 1320 390 {lab=RS}
N 1320 450 1320 470 {lab=VSS}
N 1320 470 1320 860 {lab=VSS}
N 1300 420 1300 470 {lab=VSS}
N 1300 470 1320 470 {lab=VSS}
N 1320 210 1560 210 {lab=VBP}
N 1560 210 1800 210 {lab=VBP}
N 1620 70 1620 0 {lab=VDD}
N 1620 100 1620 70 {lab=VDD}
N 1560 210 1560 100 {lab=VBP}
N 1560 100 1580 100 {lab=VBP}
N 1620 130 1620 170 {lab=IBF1}
N 1620 170 1660 170 {lab=IBF1}
N 1860 70 1860 0 {lab=VDD}
N 1860 100 1860 70 {lab=VDD}
N 1800 210 1800 100 {lab=VBP}
N 1800 100 1820 100 {lab=VBP}
N 1860 130 1860 170 {lab=IBF2}
N 1860 170 1900 170 {lab=IBF2}
N 2100 0 2100 30 {lab=VDD}
N 2100 90 2100 105 {lab=QT6}
N 2100 105 2100 120 {lab=QT6}
N 2100 180 2100 195 {lab=QT5}
N 2100 195 2100 210 {lab=QT5}
N 2100 270 2100 285 {lab=QT4}
N 2100 285 2100 300 {lab=QT4}
N 2100 360 2100 375 {lab=QT3}
N 2100 375 2100 390 {lab=QT3}
N 2100 450 2100 465 {lab=QT2}
N 2100 465 2100 480 {lab=QT2}
N 2100 540 2100 555 {lab=QT1}
N 2100 555 2100 570 {lab=QT1}
N 2100 630 2100 645 {lab=VCMQ}
N 2100 645 2100 660 {lab=VCMQ}
N 2100 645 2220 645 {lab=VCMQ}
N 2100 720 2100 735 {lab=QB1}
N 2100 735 2100 750 {lab=QB1}
N 2100 810 2100 860 {lab=VSS}
N 2080 60 2080 150 {lab=VSS}
N 2080 150 2080 240 {lab=VSS}
N 2080 240 2080 330 {lab=VSS}
N 2080 330 2080 420 {lab=VSS}
N 2080 420 2080 510 {lab=VSS}
N 2080 510 2080 600 {lab=VSS}
N 2080 600 2080 690 {lab=VSS}
N 2080 690 2080 780 {lab=VSS}
N 2080 780 2080 860 {lab=VSS}
N 260 1100 260 1030 {lab=VDD}
N 260 1130 260 1100 {lab=VDD}
N 260 1160 260 1220 {lab=ZSX}
N 260 1220 260 1270 {lab=ZSX}
N 260 1220 440 1220 {lab=ZSX}
N 440 1220 440 1260 {lab=ZSX}
N 440 1260 440 1300 {lab=ZSX}
N 440 1300 480 1300 {lab=ZSX}
N 260 1300 260 1330 {lab=VSS}
N 260 1330 260 1710 {lab=VSS}
N 520 1300 520 1330 {lab=VSS}
N 520 1330 520 1710 {lab=VSS}
N 880 1100 880 1030 {lab=VDD}
N 880 1130 880 1100 {lab=VDD}
N 1180 1100 1180 1030 {lab=VDD}
N 1180 1130 1180 1100 {lab=VDD}
N 880 1160 880 1375 {lab=ZB}
N 920 1130 950 1130 {lab=ZPB}
N 950 1130 1020 1130 {lab=ZPB}
N 1020 1130 1140 1130 {lab=ZPB}
N 950 1130 950 1170 {lab=ZPB}
N 520 1270 520 1240 {lab=ZPB}
N 520 1240 1020 1240 {lab=ZPB}
N 1180 1160 1180 1210 {lab=ZGA}
N 1180 1210 1180 1230 {lab=ZGA}
N 1180 1230 1180 1270 {lab=ZGA}
N 1110 1300 1140 1300 {lab=ZGA}
N 1110 1300 1110 1260 {lab=ZGA}
N 1110 1260 1110 1210 {lab=ZGA}
N 1110 1210 1180 1210 {lab=ZGA}
N 1180 1300 1290 1300 {lab=VSS}
N 880 1375 880 1420 {lab=ZB}
N 880 1480 880 1520 {lab=ZE2}
N 880 1520 880 1560 {lab=ZE2}
N 880 1620 880 1650 {lab=VSS}
N 880 1650 880 1710 {lab=VSS}
N 900 1450 940 1450 {lab=VSS}
N 940 1450 940 1590 {lab=VSS}
N 940 1590 940 1650 {lab=VSS}
N 940 1650 880 1650 {lab=VSS}
N 920 1590 940 1590 {lab=VSS}
N 1180 1330 1180 1375 {lab=ZA}
N 1180 1375 1180 1420 {lab=ZA}
N 1180 1480 1180 1500 {lab=VSS}
N 1180 1500 1180 1710 {lab=VSS}
N 1140 1450 1140 1500 {lab=VSS}
N 1140 1500 1180 1500 {lab=VSS}
N 620 1780 660 1780 {lab=VDD}
N 660 1780 860 1780 {lab=VDD}
N 660 1780 660 1800 {lab=VDD}
N 660 1830 660 1800 {lab=VDD}
N 860 1780 860 1800 {lab=VDD}
N 860 1830 860 1800 {lab=VDD}
N 700 1830 740 1830 {lab=ZAD}
N 740 1830 820 1830 {lab=ZAD}
N 740 1830 740 1900 {lab=ZAD}
N 740 1900 660 1900 {lab=ZAD}
N 660 1860 660 1900 {lab=ZAD}
N 660 1900 660 1940 {lab=ZAD}
N 860 1860 860 1900 {lab=ZPB}
N 860 1900 860 1940 {lab=ZPB}
N 860 1900 1020 1900 {lab=ZPB}
N 1020 1900 1020 1240 {lab=ZPB}
N 1020 1240 1020 1130 {lab=ZPB}
N 660 1970 550 1970 {lab=VSS}
N 860 1970 970 1970 {lab=VSS}
N 660 2000 660 2030 {lab=ZAT}
N 660 2030 760 2030 {lab=ZAT}
N 760 2030 860 2030 {lab=ZAT}
N 860 2030 860 2000 {lab=ZAT}
N 760 2030 760 2055 {lab=ZAT}
N 760 2055 760 2080 {lab=ZAT}
N 760 2110 760 2140 {lab=VSS}
N 760 2140 760 2170 {lab=VSS}
N 1560 1100 1560 1030 {lab=VDD}
N 1560 1130 1560 1100 {lab=VDD}
N 1520 1130 1500 1130 {lab=ZPC}
N 1500 1130 1500 1170 {lab=ZPC}
N 1500 1170 1500 1200 {lab=ZPC}
N 1500 1200 1560 1200 {lab=ZPC}
N 1560 1160 1560 1200 {lab=ZPC}
N 1560 1200 1560 1240 {lab=ZPC}
N 1560 1240 1560 1270 {lab=ZPC}
N 1180 1230 1460 1230 {lab=ZGA}
N 1460 1230 1460 1300 {lab=ZGA}
N 1460 1300 1520 1300 {lab=ZGA}
N 1560 1300 1670 1300 {lab=VSS}
N 1560 1330 1560 1375 {lab=ZC}
N 1560 1375 1560 1420 {lab=ZC}
N 1560 1480 1560 1500 {lab=VSS}
N 1560 1500 1560 1710 {lab=VSS}
N 1540 1450 1540 1500 {lab=VSS}
N 1540 1500 1560 1500 {lab=VSS}
N 1780 1100 1780 1030 {lab=VDD}
N 1780 1130 1780 1100 {lab=VDD}
N 2000 1100 2000 1030 {lab=VDD}
N 2000 1130 2000 1100 {lab=VDD}
N 1780 1160 1780 1200 {lab=IBGM}
N 1780 1200 2000 1200 {lab=IBGM}
N 2000 1160 2000 1200 {lab=IBGM}
N 1560 1240 1720 1240 {lab=ZPC}
N 1720 1240 1720 1130 {lab=ZPC}
N 1720 1130 1740 1130 {lab=ZPC}
N 2000 1200 2040 1200 {lab=IBGM}
N 2300 1100 2300 1030 {lab=VDD}
N 2300 1130 2300 1100 {lab=VDD}
N 2520 1100 2520 1030 {lab=VDD}
N 2520 1130 2520 1100 {lab=VDD}
N 2300 1160 2300 1200 {lab=IBDAC}
N 2300 1200 2520 1200 {lab=IBDAC}
N 2520 1160 2520 1200 {lab=IBDAC}
N 1720 1240 2240 1240 {lab=ZPC}
N 2240 1240 2240 1130 {lab=ZPC}
N 2240 1130 2260 1130 {lab=ZPC}
N 2520 1200 2560 1200 {lab=IBDAC}
N 2840 1100 2840 1030 {lab=VDD}
N 2840 1130 2840 1100 {lab=VDD}
N 3060 1100 3060 1030 {lab=VDD}
N 3060 1130 3060 1100 {lab=VDD}
N 2840 1160 2840 1200 {lab=IBCM}
N 2840 1200 3060 1200 {lab=IBCM}
N 3060 1160 3060 1200 {lab=IBCM}
N 2240 1240 2780 1240 {lab=ZPC}
N 2780 1240 2780 1130 {lab=ZPC}
N 2780 1130 2800 1130 {lab=ZPC}
N 3060 1200 3100 1200 {lab=IBCM}
N 2480 70 2480 0 {lab=VDD}
N 2480 100 2480 70 {lab=VDD}
N 2700 70 2700 0 {lab=VDD}
N 2700 100 2700 70 {lab=VDD}
N 2480 130 2480 170 {lab=VCMF}
N 2480 170 2700 170 {lab=VCMF}
N 2700 130 2700 170 {lab=VCMF}
N 2700 170 2700 240 {lab=VCMF}
N 2700 240 2700 390 {lab=VCMF}
N 2700 240 2780 240 {lab=VCMF}
N 2700 450 2700 490 {lab=VX}
N 2700 490 2700 530 {lab=VX}
N 2660 560 2630 560 {lab=VX}
N 2630 560 2630 490 {lab=VX}
N 2630 490 2700 490 {lab=VX}
N 2700 560 2700 590 {lab=VSS}
N 2700 590 2700 860 {lab=VSS}
N 2680 420 2590 420 {lab=VSS}
N 2590 420 2590 860 {lab=VSS}
N 60 0 520 0 {lab=VDD}
N 520 0 1020 0 {lab=VDD}
N 1020 0 1320 0 {lab=VDD}
N 1320 0 1620 0 {lab=VDD}
N 1620 0 1860 0 {lab=VDD}
N 1860 0 2100 0 {lab=VDD}
N 2100 0 2480 0 {lab=VDD}
N 2480 0 2700 0 {lab=VDD}
N 2700 0 3160 0 {lab=VDD}
N 100 860 360 860 {lab=VSS}
N 360 860 520 860 {lab=VSS}
N 520 860 1020 860 {lab=VSS}
N 1020 860 1320 860 {lab=VSS}
N 1320 860 2080 860 {lab=VSS}
N 2080 860 2100 860 {lab=VSS}
N 2100 860 2590 860 {lab=VSS}
N 2590 860 2700 860 {lab=VSS}
N 260 1030 880 1030 {lab=VDD}
N 880 1030 1180 1030 {lab=VDD}
N 1180 1030 1560 1030 {lab=VDD}
N 1560 1030 1780 1030 {lab=VDD}
N 1780 1030 2000 1030 {lab=VDD}
N 2000 1030 2300 1030 {lab=VDD}
N 2300 1030 2520 1030 {lab=VDD}
N 2520 1030 2840 1030 {lab=VDD}
N 2840 1030 3060 1030 {lab=VDD}
N 3060 1030 3160 1030 {lab=VDD}
N 100 1710 260 1710 {lab=VSS}
N 260 1710 520 1710 {lab=VSS}
N 520 1710 880 1710 {lab=VSS}
N 880 1710 1180 1710 {lab=VSS}
N 1180 1710 1560 1710 {lab=VSS}
N 3160 0 3160 1030 {lab=VDD}
N 100 860 100 1710 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 1130 0 0 {name=MO1C L=6 W=186 nf=24 model=pfet_01v8_lvt spiceprefix=X}
T {CTAT half} 3490 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 1130 0 0 {name=MO1P L=6 W=93 nf=12 model=pfet_01v8_lvt spiceprefix=X}
T {PTAT half: 3/4 of ota1's 18 uA} 3710 1165 0 0 0.2 0.2 {}
C {lab_pin.sym} 3660 1130 0 0 {name=lo1b lab=ZPB}
C {lab_pin.sym} 3760 1200 0 1 {name=lo1f lab=IBF1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3980 1130 0 0 {name=MO2C L=6 W=186 nf=24 model=pfet_01v8_lvt spiceprefix=X}
T {CTAT half} 4010 1165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 1130 0 0 {name=MO2P L=6 W=93 nf=12 model=pfet_01v8_lvt spiceprefix=X}
T {PTAT half: 3/4 of ota2's 18 uA} 4230 1165 0 0 0.2 0.2 {}
C {lab_pin.sym} 4180 1130 0 0 {name=lo2b lab=ZPB}
C {lab_pin.sym} 4280 1200 0 1 {name=lo2f lab=IBF2}
T {OTA currents, 3/4 from the reference} 3420 980 0 0 0.25 0.25 {}
N 3480 1100 3480 1030 {lab=VDD}
N 3480 1130 3480 1100 {lab=VDD}
N 3480 1160 3480 1200 {lab=IBF1}
N 3700 1100 3700 1030 {lab=VDD}
N 3700 1130 3700 1100 {lab=VDD}
N 3700 1160 3700 1200 {lab=IBF1}
N 3480 1200 3700 1200 {lab=IBF1}
N 3700 1200 3760 1200 {lab=IBF1}
N 2780 1240 3420 1240 {lab=ZPC}
N 3420 1240 3420 1130 {lab=ZPC}
N 3420 1130 3440 1130 {lab=ZPC}
N 4000 1100 4000 1030 {lab=VDD}
N 4000 1130 4000 1100 {lab=VDD}
N 4000 1160 4000 1200 {lab=IBF2}
N 4220 1100 4220 1030 {lab=VDD}
N 4220 1130 4220 1100 {lab=VDD}
N 4220 1160 4220 1200 {lab=IBF2}
N 4000 1200 4220 1200 {lab=IBF2}
N 4220 1200 4280 1200 {lab=IBF2}
N 3420 1240 3940 1240 {lab=ZPC}
N 3940 1240 3940 1130 {lab=ZPC}
N 3940 1130 3960 1130 {lab=ZPC}
N 3160 1030 4220 1030 {lab=VDD}
