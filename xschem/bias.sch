v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 0 0 0 {name=p0 lab=VCMF}
C {opin.sym} -300 30 0 0 {name=p1 lab=VCMQ}
C {opin.sym} -300 60 0 0 {name=p2 lab=IBF1}
C {opin.sym} -300 90 0 0 {name=p3 lab=IBF2}
C {opin.sym} -300 120 0 0 {name=p4 lab=IBGM}
C {opin.sym} -300 150 0 0 {name=p5 lab=IBCM}
C {opin.sym} -300 180 0 0 {name=p6 lab=IBDAC}
C {iopin.sym} -300 210 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {core diode, moderate inversion} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=2 W=16 nf=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=RS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {4x MN1 sets the gm} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RB W=0.69 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=RS}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=VSS}
T {sets 20 uA in the core} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1 L=2 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=VDD}
T {core mirror} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP2 L=2 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=VDD}
T {core mirror diode} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MS1 L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=SX}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=VDD}
T {weak pull-up, under 1 uA} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS2 L=0.5 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l24 lab=SX}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l27 lab=VSS}
T {releases start-up once VBN rises} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MS3 L=1 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 380 200 0 0 {name=l29 lab=SX}
C {lab_pin.sym} 420 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l31 lab=VSS}
T {pulls VBP down while the core is off} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MO1 L=2 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l33 lab=VBP}
C {lab_pin.sym} 820 230 0 0 {name=l34 lab=IBF1}
C {lab_pin.sym} 820 200 0 0 {name=l35 lab=VDD}
T {20 uA to ota1} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MO2 L=2 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 1220 230 0 0 {name=l38 lab=IBF2}
C {lab_pin.sym} 1220 200 0 0 {name=l39 lab=VDD}
T {20 uA to ota2} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MO3 L=2 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 1620 230 0 0 {name=l42 lab=IBGM}
C {lab_pin.sym} 1620 200 0 0 {name=l43 lab=VDD}
T {20 uA to doublet} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MO4 L=2 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 2020 230 0 0 {name=l46 lab=IBCM}
C {lab_pin.sym} 2020 200 0 0 {name=l47 lab=VDD}
T {20 uA to load_cmfb} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MO5 L=2 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 20 430 0 0 {name=l50 lab=IBDAC}
C {lab_pin.sym} 20 400 0 0 {name=l51 lab=VDD}
T {20 uA to offset_dac} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MO6 L=2 W=16 nf=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 420 430 0 0 {name=l54 lab=VCMF}
C {lab_pin.sym} 420 400 0 0 {name=l55 lab=VDD}
T {20 uA into the VCMF string} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RCM W=0.69 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l56 lab=VCMF}
C {lab_pin.sym} 800 430 0 0 {name=l57 lab=VX}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=VSS}
T {0.4 V at 20 uA, 0.36 V after the DAC string} 840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MV L=0.25 W=5.3 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l59 lab=VX}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=VX}
C {lab_pin.sym} 1220 430 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l62 lab=VSS}
T {narrow input device density, 20 uA} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 400 0 0 {name=RQ1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 0 {name=l63 lab=QB1}
C {lab_pin.sym} 1600 430 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1580 400 0 0 {name=l65 lab=VSS}
T {3 of 11 equal units, VCMQ = 0.27 VDD} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=RQ2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 0 {name=l66 lab=QB2}
C {lab_pin.sym} 2000 430 0 0 {name=l67 lab=QB1}
C {lab_pin.sym} 1980 400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RQ3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l69 lab=VCMQ}
C {lab_pin.sym} 0 630 0 0 {name=l70 lab=QB2}
C {lab_pin.sym} -20 600 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RQ4 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l72 lab=QT1}
C {lab_pin.sym} 400 630 0 0 {name=l73 lab=VCMQ}
C {lab_pin.sym} 380 600 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RQ5 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l75 lab=QT2}
C {lab_pin.sym} 800 630 0 0 {name=l76 lab=QT1}
C {lab_pin.sym} 780 600 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RQ6 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l78 lab=QT3}
C {lab_pin.sym} 1200 630 0 0 {name=l79 lab=QT2}
C {lab_pin.sym} 1180 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RQ7 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l81 lab=QT4}
C {lab_pin.sym} 1600 630 0 0 {name=l82 lab=QT3}
C {lab_pin.sym} 1580 600 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RQ8 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l84 lab=QT5}
C {lab_pin.sym} 2000 630 0 0 {name=l85 lab=QT4}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RQ9 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l87 lab=QT6}
C {lab_pin.sym} 0 830 0 0 {name=l88 lab=QT5}
C {lab_pin.sym} -20 800 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 800 0 0 {name=RQ10 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 770 0 0 {name=l90 lab=QT7}
C {lab_pin.sym} 400 830 0 0 {name=l91 lab=QT6}
C {lab_pin.sym} 380 800 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=RQ11 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 800 830 0 0 {name=l94 lab=QT7}
C {lab_pin.sym} 780 800 0 0 {name=l95 lab=VSS}
