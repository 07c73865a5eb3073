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
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RCM W=0.69 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l56 lab=VCMF}
C {lab_pin.sym} 800 430 0 0 {name=l57 lab=VX}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=VSS}
T {0.38 V at 22 uA, from both headroom limits} 840 440 0 0 0.2 0.2 {}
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
T {2 of 9 equal units, VCMQ = 0.22 VDD for switch overdrive} 1640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=RQ2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 0 {name=l66 lab=VCMQ}
C {lab_pin.sym} 2000 430 0 0 {name=l67 lab=QB1}
C {lab_pin.sym} 1980 400 0 0 {name=l68 lab=VSS}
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
C {lab_pin.sym} 400 770 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 400 830 0 0 {name=l91 lab=QT6}
C {lab_pin.sym} 380 800 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MZA L=6 W=96 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l201 lab=ZGA}
C {lab_pin.sym} -20 1000 0 0 {name=l202 lab=ZPB}
C {lab_pin.sym} 20 970 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l204 lab=VDD}
T {reference mirror, 6 um for supply rejection} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MZB L=6 W=96 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l205 lab=ZPB}
C {lab_pin.sym} 380 1000 0 0 {name=l206 lab=ZPB}
C {lab_pin.sym} 420 970 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=l208 lab=VDD}
T {reference mirror diode, weak inversion at ss -40 C} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MZ1 L=4 W=160 nf=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l209 lab=ZGA}
C {lab_pin.sym} 780 1000 0 0 {name=l210 lab=ZGA}
C {lab_pin.sym} 820 1030 0 0 {name=l211 lab=ZA}
C {lab_pin.sym} 820 1000 0 0 {name=l212 lab=VSS}
T {weak inversion, so VGS1 = VGS2} 840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MZ2 L=4 W=160 nf=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l213 lab=ZPB}
C {lab_pin.sym} 1180 1000 0 0 {name=l214 lab=ZGA}
C {lab_pin.sym} 1220 1030 0 0 {name=l215 lab=ZB}
C {lab_pin.sym} 1220 1000 0 0 {name=l216 lab=VSS}
T {same as MZ1} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1600 1000 0 0 {name=QZ1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l217 lab=ZA}
C {lab_pin.sym} 1580 1000 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1620 1030 0 0 {name=l219 lab=VSS}
T {unit emitter} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1000 0 0 {name=RZ1 W=0.69 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 970 0 0 {name=l220 lab=ZB}
C {lab_pin.sym} 2000 1030 0 0 {name=l221 lab=ZE2}
C {lab_pin.sym} 1980 1000 0 0 {name=l222 lab=VSS}
T {VT ln 8 across it, 5 uA PTAT} 2040 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 1200 0 0 {name=QZ2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l223 lab=ZE2}
C {lab_pin.sym} -20 1200 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 20 1230 0 0 {name=l225 lab=VSS}
T {8 emitters} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MZ5 L=4 W=360 nf=18 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l226 lab=ZPC}
C {lab_pin.sym} 380 1200 0 0 {name=l227 lab=ZGA}
C {lab_pin.sym} 420 1230 0 0 {name=l228 lab=ZC}
C {lab_pin.sym} 420 1200 0 0 {name=l229 lab=VSS}
T {copies VBE onto RZ2} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RZ2 W=0.69 L=170 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l230 lab=ZC}
C {lab_pin.sym} 800 1230 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l232 lab=VSS}
T {VBE / RZ2, sized for a flat I x R} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MZC L=6 W=192 nf=24 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l233 lab=ZPC}
C {lab_pin.sym} 1180 1200 0 0 {name=l234 lab=ZPC}
C {lab_pin.sym} 1220 1170 0 0 {name=l235 lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l236 lab=VDD}
T {CTAT mirror diode} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MZS1 L=8 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l237 lab=ZSX}
C {lab_pin.sym} 1580 1200 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 1620 1170 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 1620 1200 0 0 {name=l240 lab=VDD}
T {weak pull-up, under 1 uA} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MZS2 L=0.5 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l241 lab=ZSX}
C {lab_pin.sym} 1980 1200 0 0 {name=l242 lab=ZGA}
C {lab_pin.sym} 2020 1230 0 0 {name=l243 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l244 lab=VSS}
T {releases start-up once ZGA rises} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MZS3 L=1 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l245 lab=ZPB}
C {lab_pin.sym} -20 1400 0 0 {name=l246 lab=ZSX}
C {lab_pin.sym} 20 1430 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l248 lab=VSS}
T {pulls ZPB down while the core is off} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1400 0 0 {name=MOG1 L=6 W=137.6 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1430 0 0 {name=l249 lab=IBGM}
C {lab_pin.sym} 380 1400 0 0 {name=l250 lab=ZPB}
C {lab_pin.sym} 420 1370 0 0 {name=l251 lab=VDD}
C {lab_pin.sym} 420 1400 0 0 {name=l252 lab=VDD}
T {PTAT half of 20 uA to doublet} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1400 0 0 {name=MOG2 L=6 W=275.2 nf=24 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=l253 lab=IBGM}
C {lab_pin.sym} 780 1400 0 0 {name=l254 lab=ZPC}
C {lab_pin.sym} 820 1370 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 820 1400 0 0 {name=l256 lab=VDD}
T {CTAT half} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1400 0 0 {name=MOD1 L=6 W=137.6 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l257 lab=IBDAC}
C {lab_pin.sym} 1180 1400 0 0 {name=l258 lab=ZPB}
C {lab_pin.sym} 1220 1370 0 0 {name=l259 lab=VDD}
C {lab_pin.sym} 1220 1400 0 0 {name=l260 lab=VDD}
T {PTAT half of 20 uA to offset_dac} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1400 0 0 {name=MOD2 L=6 W=275.2 nf=24 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=l261 lab=IBDAC}
C {lab_pin.sym} 1580 1400 0 0 {name=l262 lab=ZPC}
C {lab_pin.sym} 1620 1370 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 1620 1400 0 0 {name=l264 lab=VDD}
T {CTAT half} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1400 0 0 {name=MOV1 L=6 W=150 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 0 {name=l265 lab=VCMF}
C {lab_pin.sym} 1980 1400 0 0 {name=l266 lab=ZPB}
C {lab_pin.sym} 2020 1370 0 0 {name=l267 lab=VDD}
C {lab_pin.sym} 2020 1400 0 0 {name=l268 lab=VDD}
T {PTAT half of 20 uA into VCMF} 2040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MOV2 L=6 W=300 nf=24 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l269 lab=VCMF}
C {lab_pin.sym} -20 1600 0 0 {name=l270 lab=ZPC}
C {lab_pin.sym} 20 1570 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l272 lab=VDD}
T {CTAT half} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MOC1 L=6 W=145.2 nf=12 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l401 lab=IBCM}
C {lab_pin.sym} -20 1800 0 0 {name=l402 lab=ZPB}
C {lab_pin.sym} 20 1770 0 0 {name=l403 lab=VDD}
C {lab_pin.sym} 20 1800 0 0 {name=l404 lab=VDD}
T {PTAT half of 21 uA to load_cmfb, tracks the load current} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MOC2 L=6 W=290.5 nf=24 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1830 0 0 {name=l405 lab=IBCM}
C {lab_pin.sym} 380 1800 0 0 {name=l406 lab=ZPC}
C {lab_pin.sym} 420 1770 0 0 {name=l407 lab=VDD}
C {lab_pin.sym} 420 1800 0 0 {name=l408 lab=VDD}
T {CTAT half} 440 1840 0 0 0.2 0.2 {}
