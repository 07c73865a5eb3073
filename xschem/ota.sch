v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VCMREF}
C {opin.sym} -400 200 0 0 {name=p6 lab=CMO}
C {ipin.sym} -400 240 0 0 {name=p7 lab=CMC}
C {ipin.sym} -400 280 0 0 {name=p8 lab=IBN}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=4 W=60 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {IBN diode, 20 uA, low density} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MBP L=4 W=600 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBN}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {200 uA into PB diode, fast top gate line} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPB L=4 W=640 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {top replica at top density} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MBC L=4 W=60 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=PCAS}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IBN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {20 uA into PCAS diode} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MPC L=0.5 W=2.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=PCAS}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=PCAS}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDD}
T {lvt like cascode: top VSD tracks VDSsat} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPX L=4 W=64.0 nf=7 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=NCAS}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VDD}
T {20 uA into NCAS diode} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNC L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=NCAS}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=NCAS}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VSS}
T {weak diode: sink VDS margin at 0.8 V CM} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M1 L=0.5 W=900 nf=90 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=X1}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VSS}
T {gm/Id 16 at 1.45 mA, low VGS} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=M2 L=0.5 W=900 nf=90 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=X2}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VSS}
T {gm/Id 16 at 1.45 mA, low VGS} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MT L=4 W=870 nf=87 mult=10 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=TAIL}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=IBN}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
T {tail 2.9 mA, L 4 um, wide: VDS margin} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MP1 L=4 W=760.0 nf=76 mult=9 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l41 lab=X1}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VDD}
T {top 2.15 mA, wide: low VSDsat} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MP2 L=4 W=760.0 nf=76 mult=9 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l45 lab=X2}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=PB}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=VDD}
T {top 2.15 mA, wide: low VSDsat} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MC1 L=0.5 W=900 nf=90 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=PCAS}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=X1}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
T {cascode 0.7 mA, wide: low VSDsat} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MC2 L=0.5 W=900 nf=90 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=PCAS}
C {lab_pin.sym} 420 570 0 0 {name=l55 lab=X2}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=VDD}
T {cascode 0.7 mA, wide: low VSDsat} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MN1 L=0.5 W=240 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=OUTN}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=NCAS}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=Y1}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=VSS}
T {cascode 0.7 mA, low VDSsat at 125 C} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN2 L=0.5 W=240 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=NCAS}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=Y2}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=VSS}
T {cascode 0.7 mA, low VDSsat at 125 C} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MS1 L=4 W=750 nf=76 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=Y1}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=IBN}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=VSS}
T {fixed sink 0.5 mA, L 4 um, low density} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MS2 L=4 W=750 nf=76 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=Y2}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=IBN}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=VSS}
T {fixed sink 0.5 mA, L 4 um, low density} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSC1 L=4 W=360 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=Y1}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=CMC}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=VSS}
T {CMFB sink 0.2 mA, L 4 um, low density} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MSC2 L=4 W=360 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=Y2}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=CMC}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=VSS}
T {CMFB sink 0.2 mA, L 4 um, low density} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=RS1 W=1.41 L=88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l81 lab=OUTP}
C {lab_pin.sym} 800 930 0 0 {name=l82 lab=VS}
C {lab_pin.sym} 780 900 0 0 {name=l83 lab=VSS}
T {CM sense, 20 kOhm} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RS2 W=1.41 L=88 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l84 lab=OUTN}
C {lab_pin.sym} 1200 930 0 0 {name=l85 lab=VS}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=VSS}
T {CM sense, 20 kOhm} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CS1 model=cap_mim_m3_1 W=22 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l87 lab=OUTP}
C {lab_pin.sym} 1600 930 0 0 {name=l88 lab=VS}
T {1 pF: cancels sense lag} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=CS2 model=cap_mim_m3_1 W=22 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l89 lab=OUTN}
C {lab_pin.sym} 2000 930 0 0 {name=l90 lab=VS}
T {1 pF: cancels sense lag} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=ME1 L=1 W=48.0 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l91 lab=EA}
C {lab_pin.sym} -20 1200 0 0 {name=l92 lab=VS}
C {lab_pin.sym} 20 1230 0 0 {name=l93 lab=ET}
C {lab_pin.sym} 20 1200 0 0 {name=l94 lab=VSS}
T {error pair, 0.1 mA} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=ME2 L=1 W=48.0 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l95 lab=EB}
C {lab_pin.sym} 380 1200 0 0 {name=l96 lab=VCMREF}
C {lab_pin.sym} 420 1230 0 0 {name=l97 lab=ET}
C {lab_pin.sym} 420 1200 0 0 {name=l98 lab=VSS}
T {error pair, 0.1 mA} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MET L=4 W=600 nf=60 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l99 lab=ET}
C {lab_pin.sym} 780 1200 0 0 {name=l100 lab=IBN}
C {lab_pin.sym} 820 1230 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l102 lab=VSS}
T {error tail 0.2 mA} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MLA L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l103 lab=EA}
C {lab_pin.sym} 1180 1200 0 0 {name=l104 lab=EA}
C {lab_pin.sym} 1220 1170 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l106 lab=VDD}
T {diode, two thirds of current} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MLB L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l107 lab=EB}
C {lab_pin.sym} 1580 1200 0 0 {name=l108 lab=EB}
C {lab_pin.sym} 1620 1170 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1620 1200 0 0 {name=l110 lab=VDD}
T {diode, two thirds of current} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MHA L=4 W=108 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l111 lab=EA}
C {lab_pin.sym} 1980 1200 0 0 {name=l112 lab=PB}
C {lab_pin.sym} 2020 1170 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2020 1200 0 0 {name=l114 lab=VDD}
T {one third: CM gain x3} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MHB L=4 W=108 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l115 lab=EB}
C {lab_pin.sym} -20 1500 0 0 {name=l116 lab=PB}
C {lab_pin.sym} 20 1470 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 20 1500 0 0 {name=l118 lab=VDD}
T {one third: CM gain x3} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MO L=0.5 W=60.0 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l119 lab=CMO}
C {lab_pin.sym} 380 1500 0 0 {name=l120 lab=EA}
C {lab_pin.sym} 420 1470 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 420 1500 0 0 {name=l122 lab=VDD}
T {mirror x3 into CMO} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MD L=4 W=360 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l123 lab=CMO}
C {lab_pin.sym} 780 1500 0 0 {name=l124 lab=CMO}
C {lab_pin.sym} 820 1530 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 820 1500 0 0 {name=l126 lab=VSS}
T {CMO diode, matches CMFB sink} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CL1 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l127 lab=OUTP}
C {lab_pin.sym} 1200 1530 0 0 {name=l128 lab=VSS}
T {9 pF: own loop near 190 MHz} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1500 0 0 {name=CL2 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l129 lab=OUTN}
C {lab_pin.sym} 1600 1530 0 0 {name=l130 lab=VSS}
T {9 pF: own loop near 190 MHz} 1640 1540 0 0 0.2 0.2 {}
T {ota: folded cascode, CMFB} -400 -100 0 0 0.3 0.3 {}
