v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tow-Thomas biquad, Butterworth, 12 MHz} 100 -800 0 0 0.3 0.3 {}
C {ota.sym} 800 0 0 0 {name=x1}
T {ota1, lossy integrator} 740 165 0 0 0.2 0.2 {}
C {lab_wire.sym} 800 150 0 0 {name=l1 lab=CM1}
C {sky130_fd_pr/res_high_po.sym} 800 -300 1 0 {name=RQ1 W=4.07 L=9.05 model=res_high_po spiceprefix=X mult=1}
T {RQ 0.82 kOhm: Q, 1.5x level} 845 -285 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -320 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -460 1 0 {name=C11 model=cap_mim_m3_1 W=30 L=21.8 MF=6 spiceprefix=X}
T {C 7.9 pF and 0.37 pF of drawn wiring: 12 MHz at tt} 845 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 1 0 {name=RQ2 W=4.07 L=9.05 model=res_high_po spiceprefix=X mult=1}
T {RQ 0.82 kOhm: Q, 1.5x level} 845 315 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 280 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 1 0 {name=C12 model=cap_mim_m3_1 W=30 L=21.8 MF=6 spiceprefix=X}
T {C 7.9 pF and 0.37 pF of drawn wiring: 12 MHz at tt} 845 515 0 0 0.2 0.2 {}
C {ipin.sym} 740 -20 0 0 {name=p5 lab=VCMF}
C {ipin.sym} 740 40 0 0 {name=p6 lab=IB1}
C {iopin.sym} 860 60 0 0 {name=p8 lab=VDD}
C {iopin.sym} 860 80 0 0 {name=p9 lab=VSS}
C {ota.sym} 1900 0 0 0 {name=x2}
T {ota2, integrator} 1840 165 0 0 0.2 0.2 {}
C {lab_wire.sym} 1900 150 0 0 {name=l4 lab=CM2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -300 1 0 {name=C21 model=cap_mim_m3_1 W=30 L=21.8 MF=6 spiceprefix=X}
T {C 7.9 pF and 0.37 pF of drawn wiring: 12 MHz at tt} 1945 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 1 0 {name=C22 model=cap_mim_m3_1 W=30 L=21.8 MF=6 spiceprefix=X}
T {C 7.9 pF and 0.37 pF of drawn wiring: 12 MHz at tt} 1945 315 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -20 0 0 {name=l5 lab=VCMF}
C {ipin.sym} 1840 40 0 0 {name=p7 lab=IB2}
C {lab_pin.sym} 1960 60 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 1960 80 0 1 {name=l7 lab=VSS}
C {ipin.sym} 100 -170 0 0 {name=p1 lab=INP}
C {ipin.sym} 100 210 0 0 {name=p2 lab=INN}
C {sky130_fd_pr/res_high_po.sym} 300 -170 3 0 {name=RI1 W=4.07 L=12.65 model=res_high_po spiceprefix=X mult=1}
T {RI 1.11 kOhm: OTA loss, 1.5x level} 340 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -150 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 210 3 0 {name=RI2 W=4.07 L=12.65 model=res_high_po spiceprefix=X mult=1}
T {RI 1.11 kOhm: OTA loss, 1.5x level} 340 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 230 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1290 -170 3 0 {name=R21 W=4.07 L=14.55 model=res_high_po spiceprefix=X mult=1}
T {R 1.26 kOhm: OTA current, noise} 1330 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1290 -150 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1290 210 3 0 {name=R22 W=4.07 L=14.55 model=res_high_po spiceprefix=X mult=1}
T {R 1.26 kOhm: OTA current, noise} 1330 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1290 230 0 0 {name=l11 lab=VSS}
C {opin.sym} 2600 -170 0 0 {name=p3 lab=OUTP}
C {opin.sym} 2600 210 0 0 {name=p4 lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 800 -660 1 0 {name=RF1 W=4.07 L=14.55 model=res_high_po spiceprefix=X mult=1}
T {R 1.26 kOhm, crossed feedback} 845 -645 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -680 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 700 1 0 {name=RF2 W=4.07 L=14.55 model=res_high_po spiceprefix=X mult=1}
T {R 1.26 kOhm, crossed feedback} 845 715 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 680 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 540 -380 0 0 {name=l14 lab=A1N}
C {lab_pin.sym} 520 400 0 0 {name=l15 lab=A1P}
C {lab_pin.sym} 1060 -380 0 0 {name=l16 lab=O1P}
C {lab_pin.sym} 1080 400 0 0 {name=l17 lab=O1N}
C {lab_pin.sym} 1640 -240 0 0 {name=l18 lab=A2N}
C {lab_pin.sym} 1620 240 0 0 {name=l19 lab=A2P}
N 540 -460 540 -380 {lab=A1N}
N 540 -380 540 -60 {lab=A1N}
N 540 -60 740 -60 {lab=A1N}
N 520 500 520 400 {lab=A1P}
N 520 400 520 -80 {lab=A1P}
N 520 -80 740 -80 {lab=A1P}
N 860 -80 1060 -80 {lab=O1P}
N 1060 -80 1060 -380 {lab=O1P}
N 1060 -380 1060 -460 {lab=O1P}
N 860 -60 1080 -60 {lab=O1N}
N 1080 -60 1080 400 {lab=O1N}
N 1080 400 1080 500 {lab=O1N}
N 860 0 920 0 {lab=CM1}
N 920 0 920 150 {lab=CM1}
N 920 150 800 150 {lab=CM1}
N 800 150 680 150 {lab=CM1}
N 680 150 680 0 {lab=CM1}
N 680 0 740 0 {lab=CM1}
N 830 -300 1060 -300 {lab=O1P}
N 540 -300 770 -300 {lab=A1N}
N 830 -460 1060 -460 {lab=O1P}
N 540 -460 770 -460 {lab=A1N}
N 830 300 1080 300 {lab=O1N}
N 520 300 770 300 {lab=A1P}
N 830 500 1080 500 {lab=O1N}
N 520 500 770 500 {lab=A1P}
N 1640 -300 1640 -240 {lab=A2N}
N 1640 -240 1640 -60 {lab=A2N}
N 1640 -60 1840 -60 {lab=A2N}
N 1620 300 1620 240 {lab=A2P}
N 1620 240 1620 -80 {lab=A2P}
N 1620 -80 1840 -80 {lab=A2P}
N 1960 -80 2160 -80 {lab=OUTP}
N 2160 -80 2160 -300 {lab=OUTP}
N 1960 -60 2180 -60 {lab=OUTN}
N 2180 -60 2180 300 {lab=OUTN}
N 1960 0 2020 0 {lab=CM2}
N 2020 0 2020 150 {lab=CM2}
N 2020 150 1900 150 {lab=CM2}
N 1900 150 1780 150 {lab=CM2}
N 1780 150 1780 0 {lab=CM2}
N 1780 0 1840 0 {lab=CM2}
N 1930 -300 2160 -300 {lab=OUTP}
N 1640 -300 1870 -300 {lab=A2N}
N 1930 300 2180 300 {lab=OUTN}
N 1620 300 1870 300 {lab=A2P}
N 100 -170 270 -170 {lab=INP}
N 330 -170 540 -170 {lab=A1N}
N 100 210 270 210 {lab=INN}
N 330 210 520 210 {lab=A1P}
N 1060 -170 1260 -170 {lab=O1P}
N 1320 -170 1640 -170 {lab=A2N}
N 1080 210 1260 210 {lab=O1N}
N 1320 210 1620 210 {lab=A2P}
N 2160 -170 2600 -170 {lab=OUTP}
N 2180 210 2600 210 {lab=OUTN}
N 540 -460 540 -660 {lab=A1N}
N 540 -660 770 -660 {lab=A1N}
N 830 -660 2380 -660 {lab=OUTN}
N 2380 -660 2380 210 {lab=OUTN}
N 520 500 520 700 {lab=A1P}
N 520 700 770 700 {lab=A1P}
N 830 700 2300 700 {lab=OUTP}
N 2300 700 2300 -170 {lab=OUTP}
