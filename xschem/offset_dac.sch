v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=DP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=DN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=T0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=T1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=T2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=T3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=T4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=T5}
C {ipin.sym} -400 360 0 0 {name=p10 lab=IBN}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBN}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {20 uA reference} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 250 0 0 {name=MR1 L=0.25 W=9.6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l35 lab=DNR}
C {lab_pin.sym} 920 280 0 0 {name=l36 lab=S1P}
C {lab_pin.sym} 880 250 0 0 {name=l37 lab=VCMD}
C {lab_pin.sym} 920 250 0 0 {name=l38 lab=VSS}
T {1/25 of doublet unit} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 250 0 0 {name=MR2 L=0.25 W=38.4 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l39 lab=DPR}
C {lab_pin.sym} 1220 280 0 0 {name=l40 lab=S1N}
C {lab_pin.sym} 1180 250 0 0 {name=l41 lab=FNR}
C {lab_pin.sym} 1220 250 0 0 {name=l42 lab=VSS}
T {1/25 of doublet 4x} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 250 0 0 {name=MR3 L=0.25 W=38.4 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l43 lab=DNR}
C {lab_pin.sym} 1520 280 0 0 {name=l44 lab=S2P}
C {lab_pin.sym} 1480 250 0 0 {name=l45 lab=VCMD}
C {lab_pin.sym} 1520 250 0 0 {name=l46 lab=VSS}
T {1/25 of doublet 4x} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 250 0 0 {name=MR4 L=0.25 W=9.6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l47 lab=DPR}
C {lab_pin.sym} 1820 280 0 0 {name=l48 lab=S2N}
C {lab_pin.sym} 1780 250 0 0 {name=l49 lab=FNR}
C {lab_pin.sym} 1820 250 0 0 {name=l50 lab=VSS}
T {1/25 of doublet unit} 1840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 250 0 0 {name=RR1 W=1.41 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 220 0 0 {name=l51 lab=S1P}
C {lab_pin.sym} 2100 280 0 0 {name=l52 lab=S1N}
C {lab_pin.sym} 2080 250 0 0 {name=l53 lab=VSS}
T {25 x doublet degeneration} 2140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RR2 W=1.41 L=66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l54 lab=S2P}
C {lab_pin.sym} 0 530 0 0 {name=l55 lab=S2N}
C {lab_pin.sym} -20 500 0 0 {name=l56 lab=VSS}
T {25 x doublet degeneration} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MT1 L=4 W=128.0 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l57 lab=S1P}
C {lab_pin.sym} 320 530 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 280 500 0 0 {name=l59 lab=IBN}
C {lab_pin.sym} 320 500 0 0 {name=l60 lab=VSS}
T {1/25 of doublet tail} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MT2 L=4 W=128.0 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l61 lab=S1N}
C {lab_pin.sym} 620 530 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l63 lab=IBN}
C {lab_pin.sym} 620 500 0 0 {name=l64 lab=VSS}
T {1/25 of doublet tail} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MT3 L=4 W=128.0 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l65 lab=S2P}
C {lab_pin.sym} 920 530 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 880 500 0 0 {name=l67 lab=IBN}
C {lab_pin.sym} 920 500 0 0 {name=l68 lab=VSS}
T {1/25 of doublet tail} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MT4 L=4 W=128.0 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l69 lab=S2N}
C {lab_pin.sym} 1220 530 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1180 500 0 0 {name=l71 lab=IBN}
C {lab_pin.sym} 1220 500 0 0 {name=l72 lab=VSS}
T {1/25 of doublet tail} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=MP1 L=4 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1520 530 0 0 {name=l74 lab=DPR}
C {lab_pin.sym} 1480 500 0 0 {name=l75 lab=DPR}
C {lab_pin.sym} 1520 500 0 0 {name=l76 lab=VDD}
T {low side diode} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 500 0 0 {name=MP2 L=4 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1820 530 0 0 {name=l78 lab=DNR}
C {lab_pin.sym} 1780 500 0 0 {name=l79 lab=DPR}
C {lab_pin.sym} 1820 500 0 0 {name=l80 lab=VDD}
T {copies low side} 1840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 500 0 0 {name=MP3 L=4 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2120 530 0 0 {name=l82 lab=DNR}
C {lab_pin.sym} 2080 500 0 0 {name=l83 lab=DNR}
C {lab_pin.sym} 2120 500 0 0 {name=l84 lab=VDD}
T {difference current diode} 2140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=MP4 L=4 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l86 lab=NX}
C {lab_pin.sym} -20 750 0 0 {name=l87 lab=DNR}
C {lab_pin.sym} 20 750 0 0 {name=l88 lab=VDD}
T {1:1 copy to NX} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=MX L=8 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l89 lab=NX}
C {lab_pin.sym} 320 780 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 280 750 0 0 {name=l91 lab=NX}
C {lab_pin.sym} 320 750 0 0 {name=l92 lab=VSS}
T {8 units, sets Iu} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MU0 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l93 lab=G0}
C {lab_pin.sym} 620 780 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 580 750 0 0 {name=l95 lab=NXF}
C {lab_pin.sym} 620 750 0 0 {name=l96 lab=VSS}
T {1 unit sinks} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MSP0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l97 lab=DP}
C {lab_pin.sym} 920 780 0 0 {name=l98 lab=G0}
C {lab_pin.sym} 880 750 0 0 {name=l99 lab=T0}
C {lab_pin.sym} 920 750 0 0 {name=l100 lab=VSS}
T {steer to DP, cascodes sink} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MSN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l101 lab=DN}
C {lab_pin.sym} 1220 780 0 0 {name=l102 lab=G0}
C {lab_pin.sym} 1180 750 0 0 {name=l103 lab=TB0}
C {lab_pin.sym} 1220 750 0 0 {name=l104 lab=VSS}
T {steer to DN} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 750 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1520 780 0 0 {name=l106 lab=TB0}
C {lab_pin.sym} 1480 750 0 0 {name=l107 lab=T0}
C {lab_pin.sym} 1520 750 0 0 {name=l108 lab=VDD}
T {minimum inverter} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 750 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l109 lab=TB0}
C {lab_pin.sym} 1820 780 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 1780 750 0 0 {name=l111 lab=T0}
C {lab_pin.sym} 1820 750 0 0 {name=l112 lab=VSS}
T {minimum inverter} 1840 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=MU1 L=8 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=l113 lab=G1}
C {lab_pin.sym} 2120 780 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 2080 750 0 0 {name=l115 lab=NXF}
C {lab_pin.sym} 2120 750 0 0 {name=l116 lab=VSS}
T {2 unit sinks} 2140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MSP1 L=0.15 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l117 lab=DP}
C {lab_pin.sym} 20 1030 0 0 {name=l118 lab=G1}
C {lab_pin.sym} -20 1000 0 0 {name=l119 lab=T1}
C {lab_pin.sym} 20 1000 0 0 {name=l120 lab=VSS}
T {steer to DP, cascodes sink} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MSN1 L=0.15 W=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l121 lab=DN}
C {lab_pin.sym} 320 1030 0 0 {name=l122 lab=G1}
C {lab_pin.sym} 280 1000 0 0 {name=l123 lab=TB1}
C {lab_pin.sym} 320 1000 0 0 {name=l124 lab=VSS}
T {steer to DN} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 620 1030 0 0 {name=l126 lab=TB1}
C {lab_pin.sym} 580 1000 0 0 {name=l127 lab=T1}
C {lab_pin.sym} 620 1000 0 0 {name=l128 lab=VDD}
T {minimum inverter} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l129 lab=TB1}
C {lab_pin.sym} 920 1030 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 880 1000 0 0 {name=l131 lab=T1}
C {lab_pin.sym} 920 1000 0 0 {name=l132 lab=VSS}
T {minimum inverter} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MU2 L=8 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l133 lab=G2}
C {lab_pin.sym} 1220 1030 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l135 lab=NXF}
C {lab_pin.sym} 1220 1000 0 0 {name=l136 lab=VSS}
T {4 unit sinks} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MSP2 L=0.15 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l137 lab=DP}
C {lab_pin.sym} 1520 1030 0 0 {name=l138 lab=G2}
C {lab_pin.sym} 1480 1000 0 0 {name=l139 lab=T2}
C {lab_pin.sym} 1520 1000 0 0 {name=l140 lab=VSS}
T {steer to DP, cascodes sink} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MSN2 L=0.15 W=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l141 lab=DN}
C {lab_pin.sym} 1820 1030 0 0 {name=l142 lab=G2}
C {lab_pin.sym} 1780 1000 0 0 {name=l143 lab=TB2}
C {lab_pin.sym} 1820 1000 0 0 {name=l144 lab=VSS}
T {steer to DN} 1840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 2120 1030 0 0 {name=l146 lab=TB2}
C {lab_pin.sym} 2080 1000 0 0 {name=l147 lab=T2}
C {lab_pin.sym} 2120 1000 0 0 {name=l148 lab=VDD}
T {minimum inverter} 2140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l149 lab=TB2}
C {lab_pin.sym} 20 1280 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} -20 1250 0 0 {name=l151 lab=T2}
C {lab_pin.sym} 20 1250 0 0 {name=l152 lab=VSS}
T {minimum inverter} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=MU3 L=8 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l153 lab=G3}
C {lab_pin.sym} 320 1280 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 280 1250 0 0 {name=l155 lab=NXF}
C {lab_pin.sym} 320 1250 0 0 {name=l156 lab=VSS}
T {8 unit sinks} 340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MSP3 L=0.15 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l157 lab=DP}
C {lab_pin.sym} 620 1280 0 0 {name=l158 lab=G3}
C {lab_pin.sym} 580 1250 0 0 {name=l159 lab=T3}
C {lab_pin.sym} 620 1250 0 0 {name=l160 lab=VSS}
T {steer to DP, cascodes sink} 640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1250 0 0 {name=MSN3 L=0.15 W=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l161 lab=DN}
C {lab_pin.sym} 920 1280 0 0 {name=l162 lab=G3}
C {lab_pin.sym} 880 1250 0 0 {name=l163 lab=TB3}
C {lab_pin.sym} 920 1250 0 0 {name=l164 lab=VSS}
T {steer to DN} 940 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1250 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1220 1280 0 0 {name=l166 lab=TB3}
C {lab_pin.sym} 1180 1250 0 0 {name=l167 lab=T3}
C {lab_pin.sym} 1220 1250 0 0 {name=l168 lab=VDD}
T {minimum inverter} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1250 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l169 lab=TB3}
C {lab_pin.sym} 1520 1280 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 1480 1250 0 0 {name=l171 lab=T3}
C {lab_pin.sym} 1520 1250 0 0 {name=l172 lab=VSS}
T {minimum inverter} 1540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1250 0 0 {name=MU4 L=8 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 0 {name=l173 lab=G4}
C {lab_pin.sym} 1820 1280 0 0 {name=l174 lab=VSS}
C {lab_pin.sym} 1780 1250 0 0 {name=l175 lab=NXF}
C {lab_pin.sym} 1820 1250 0 0 {name=l176 lab=VSS}
T {16 unit sinks} 1840 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=MSP4 L=0.15 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 0 {name=l177 lab=DP}
C {lab_pin.sym} 2120 1280 0 0 {name=l178 lab=G4}
C {lab_pin.sym} 2080 1250 0 0 {name=l179 lab=T4}
C {lab_pin.sym} 2120 1250 0 0 {name=l180 lab=VSS}
T {steer to DP, cascodes sink} 2140 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MSN4 L=0.15 W=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l181 lab=DN}
C {lab_pin.sym} 20 1530 0 0 {name=l182 lab=G4}
C {lab_pin.sym} -20 1500 0 0 {name=l183 lab=TB4}
C {lab_pin.sym} 20 1500 0 0 {name=l184 lab=VSS}
T {steer to DN} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1500 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 320 1530 0 0 {name=l186 lab=TB4}
C {lab_pin.sym} 280 1500 0 0 {name=l187 lab=T4}
C {lab_pin.sym} 320 1500 0 0 {name=l188 lab=VDD}
T {minimum inverter} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l189 lab=TB4}
C {lab_pin.sym} 620 1530 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 580 1500 0 0 {name=l191 lab=T4}
C {lab_pin.sym} 620 1500 0 0 {name=l192 lab=VSS}
T {minimum inverter} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MU5 L=8 W=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l193 lab=G5}
C {lab_pin.sym} 920 1530 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 880 1500 0 0 {name=l195 lab=NXF}
C {lab_pin.sym} 920 1500 0 0 {name=l196 lab=VSS}
T {32 unit sinks} 940 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MSP5 L=0.15 W=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l197 lab=DP}
C {lab_pin.sym} 1220 1530 0 0 {name=l198 lab=G5}
C {lab_pin.sym} 1180 1500 0 0 {name=l199 lab=T5}
C {lab_pin.sym} 1220 1500 0 0 {name=l200 lab=VSS}
T {steer to DP, cascodes sink} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MSN5 L=0.15 W=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l201 lab=DN}
C {lab_pin.sym} 1520 1530 0 0 {name=l202 lab=G5}
C {lab_pin.sym} 1480 1500 0 0 {name=l203 lab=TB5}
C {lab_pin.sym} 1520 1500 0 0 {name=l204 lab=VSS}
T {steer to DN} 1540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MIP5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 1820 1530 0 0 {name=l206 lab=TB5}
C {lab_pin.sym} 1780 1500 0 0 {name=l207 lab=T5}
C {lab_pin.sym} 1820 1500 0 0 {name=l208 lab=VDD}
T {minimum inverter} 1840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MIN5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l209 lab=TB5}
C {lab_pin.sym} 2120 1530 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 2080 1500 0 0 {name=l211 lab=T5}
C {lab_pin.sym} 2120 1500 0 0 {name=l212 lab=VSS}
T {minimum inverter} 2140 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1750 0 0 {name=RF W=0.35 L=230 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1720 0 0 {name=l213 lab=NX}
C {lab_pin.sym} 0 1780 0 0 {name=l214 lab=NXF}
C {lab_pin.sym} -20 1750 0 0 {name=l215 lab=VSS}
T {gate filter, pole near 170 kHz} 40 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1750 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 1720 0 0 {name=l216 lab=NXF}
C {lab_pin.sym} 300 1780 0 0 {name=l217 lab=VSS}
T {gate filter, 3.6 pF} 340 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MA L=4 W=64 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l401 lab=PDA}
C {lab_pin.sym} -20 2000 0 0 {name=l402 lab=IBN}
C {lab_pin.sym} 20 2030 0 0 {name=l403 lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l404 lab=VSS}
T {20 uA to the drive mirror} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2000 0 0 {name=MPA L=4 W=40 nf=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2030 0 0 {name=l405 lab=PDA}
C {lab_pin.sym} 380 2000 0 0 {name=l406 lab=PDA}
C {lab_pin.sym} 420 1970 0 0 {name=l407 lab=VDD}
C {lab_pin.sym} 420 2000 0 0 {name=l408 lab=VDD}
T {drive mirror diode} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2000 0 0 {name=MPB L=4 W=50 nf=10 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2030 0 0 {name=l409 lab=VCMD}
C {lab_pin.sym} 780 2000 0 0 {name=l410 lab=PDA}
C {lab_pin.sym} 820 1970 0 0 {name=l411 lab=VDD}
C {lab_pin.sym} 820 2000 0 0 {name=l412 lab=VDD}
T {25 uA into VCMD} 840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2000 0 0 {name=RCD W=0.69 L=38.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l413 lab=VCMD}
C {lab_pin.sym} 1200 2030 0 0 {name=l414 lab=VXD}
C {lab_pin.sym} 1180 2000 0 0 {name=l415 lab=VSS}
T {copy of the VCMF generator} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2000 0 0 {name=MVD L=0.25 W=5.3 nf=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l416 lab=VXD}
C {lab_pin.sym} 1580 2000 0 0 {name=l417 lab=VXD}
C {lab_pin.sym} 1620 2030 0 0 {name=l418 lab=VSS}
C {lab_pin.sym} 1620 2000 0 0 {name=l419 lab=VSS}
T {input device density, 20 uA} 1640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2000 0 0 {name=RDD W=0.69 L=41.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1970 0 0 {name=l420 lab=VCMD}
C {lab_pin.sym} 2000 2030 0 0 {name=l421 lab=FNR}
C {lab_pin.sym} 1980 2000 0 0 {name=l422 lab=VSS}
T {replica drive, 5 uA x R} 2040 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MDD L=4 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l423 lab=FNR}
C {lab_pin.sym} -20 2200 0 0 {name=l424 lab=IBN}
C {lab_pin.sym} 20 2230 0 0 {name=l425 lab=VSS}
C {lab_pin.sym} 20 2200 0 0 {name=l426 lab=VSS}
T {5 uA sink} 40 2240 0 0 0.2 0.2 {}
