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
C {ipin.sym} -400 160 0 0 {name=p5 lab=VCMF}
C {ipin.sym} -400 200 0 0 {name=p6 lab=IB1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=IB2}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RI1 W=4.07 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=A1N}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {RI 0.74 kOhm: trims OTA loss} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RI2 W=4.07 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l4 lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l5 lab=A1P}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=VSS}
T {RI 0.74 kOhm: trims OTA loss} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RQ1 W=4.07 L=5.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=O1P}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=A1N}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=VSS}
T {RQ 0.55 kOhm: Q 0.707 tuned} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RQ2 W=4.07 L=5.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l10 lab=O1N}
C {lab_pin.sym} 1200 30 0 0 {name=l11 lab=A1P}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=VSS}
T {RQ 0.55 kOhm: Q 0.707 tuned} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=31.6 MF=6 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=O1P}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=A1N}
T {C 11.5 pF: f0 12 MHz tuned} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=31.6 MF=6 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l15 lab=O1N}
C {lab_pin.sym} 2000 30 0 0 {name=l16 lab=A1P}
T {C 11.5 pF: f0 12 MHz tuned} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RF1 W=4.07 L=9.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=A1N}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=VSS}
T {R 0.84 kOhm, crossed feedback: noise} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RF2 W=4.07 L=9.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l20 lab=OUTP}
C {lab_pin.sym} 400 330 0 0 {name=l21 lab=A1P}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=VSS}
T {R 0.84 kOhm, crossed feedback: noise} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R21 W=4.07 L=9.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l23 lab=O1P}
C {lab_pin.sym} 800 330 0 0 {name=l24 lab=A2N}
C {lab_pin.sym} 780 300 0 0 {name=l25 lab=VSS}
T {R 0.84 kOhm, integrator input: noise} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R22 W=4.07 L=9.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l26 lab=O1N}
C {lab_pin.sym} 1200 330 0 0 {name=l27 lab=A2P}
C {lab_pin.sym} 1180 300 0 0 {name=l28 lab=VSS}
T {R 0.84 kOhm, integrator input: noise} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C21 model=cap_mim_m3_1 W=30 L=31.6 MF=6 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 1600 330 0 0 {name=l30 lab=A2N}
T {C 11.5 pF: f0 12 MHz tuned} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C22 model=cap_mim_m3_1 W=30 L=31.6 MF=6 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 2000 330 0 0 {name=l32 lab=A2P}
T {C 11.5 pF: f0 12 MHz tuned} 2040 340 0 0 0.2 0.2 {}
C {ota.sym} 0 800 0 0 {name=x1}
C {lab_pin.sym} -60 720 0 0 {name=l33 lab=A1P}
C {lab_pin.sym} -60 740 0 0 {name=l34 lab=A1N}
C {lab_pin.sym} 60 720 0 0 {name=l35 lab=O1P}
C {lab_pin.sym} 60 740 0 0 {name=l36 lab=O1N}
C {lab_pin.sym} -60 780 0 0 {name=l37 lab=VCMF}
C {lab_pin.sym} 60 800 0 0 {name=l38 lab=CM1}
C {lab_pin.sym} -60 800 0 0 {name=l39 lab=CM1}
C {lab_pin.sym} -60 840 0 0 {name=l40 lab=IB1}
C {lab_pin.sym} 60 860 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 60 880 0 0 {name=l42 lab=VSS}
T {ota1, lossy integrator} -60 890 0 0 0.2 0.2 {}
C {ota.sym} 500 800 0 0 {name=x2}
C {lab_pin.sym} 440 720 0 0 {name=l43 lab=A2P}
C {lab_pin.sym} 440 740 0 0 {name=l44 lab=A2N}
C {lab_pin.sym} 560 720 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 560 740 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 440 780 0 0 {name=l47 lab=VCMF}
C {lab_pin.sym} 560 800 0 0 {name=l48 lab=CM2}
C {lab_pin.sym} 440 800 0 0 {name=l49 lab=CM2}
C {lab_pin.sym} 440 840 0 0 {name=l50 lab=IB2}
C {lab_pin.sym} 560 860 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 560 880 0 0 {name=l52 lab=VSS}
T {ota2, integrator} 440 890 0 0 0.2 0.2 {}
T {Tow-Thomas biquad, Butterworth, 12 MHz} -400 -100 0 0 0.3 0.3 {}
