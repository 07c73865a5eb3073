v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -420 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} 420 -200 0 1 {name=p2 lab=INN}
C {opin.sym} 960 -200 0 0 {name=p3 lab=OUTP}
C {opin.sym} -900 -200 0 1 {name=p4 lab=OUTN}
C {ipin.sym} 180 680 0 1 {name=p5 lab=VCMREF}
C {opin.sym} 560 680 0 0 {name=p6 lab=CMO}
C {ipin.sym} -560 20 0 0 {name=p7 lab=CMC}
C {ipin.sym} -1330 -120 0 0 {name=p8 lab=IBN}
C {iopin.sym} -1900 -520 0 1 {name=p9 lab=VDD}
C {iopin.sym} -1900 120 0 1 {name=p10 lab=VSS}
T {ota: folded cascode, CMFB} -1900 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1780 -440 0 1 {name=MPX L=4 W=64.0 nf=7 mult=1 model=pfet_01v8 spiceprefix=X}
T {20 uA into NCAS diode} -1790 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1820 20 0 0 {name=MNC L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak diode: sink VDS margin at 0.8 V CM} -1790 50 0 0 0.2 0.2 {}
C {lab_pin.sym} -1800 -200 0 1 {name=l1 lab=NCAS}
C {sky130_fd_pr/pfet_01v8.sym} -1520 -440 0 0 {name=MPB L=4 W=640 nf=64 mult=1 model=pfet_01v8 spiceprefix=X}
T {top replica at top density} -1490 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1480 20 0 1 {name=MBP L=4 W=600 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
T {200 uA into PB diode, fast top gate line} -1520 -50 0 1 0.2 0.2 {}
C {lab_pin.sym} -1500 -200 0 1 {name=l2 lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} -1270 20 0 0 {name=MB0 L=4 W=60 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {IBN diode, 20 uA, low density} -1240 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1020 -440 0 0 {name=MPC L=0.5 W=2.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt like cascode: top VSD tracks VDSsat} -990 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1020 20 0 0 {name=MBC L=4 W=60 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {20 uA into PCAS diode} -990 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -720 -440 0 0 {name=MP1 L=4 W=760.0 nf=76 mult=9 model=pfet_01v8 spiceprefix=X}
T {top 2.15 mA, wide: low VSDsat} -690 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -720 -280 0 0 {name=MC1 L=0.5 W=900 nf=90 mult=5 model=pfet_01v8_lvt spiceprefix=X}
T {cascode 0.7 mA, wide: low VSDsat} -690 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 -120 0 0 {name=MN1 L=0.5 W=240 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
T {cascode 0.7 mA, low VDSsat at 125 C} -690 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -720 20 0 0 {name=MS1 L=4 W=750 nf=76 mult=2 model=nfet_01v8 spiceprefix=X}
T {fixed sink 0.5 mA, L 4 um, low density} -690 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -440 20 0 0 {name=MSC1 L=4 W=360 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
T {CMFB sink 0.2 mA, L 4 um, low density} -410 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -200 0 0 {name=M1 L=0.5 W=900 nf=90 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {gm/Id 16 at 1.45 mA, low VGS} -270 -170 0 0 0.2 0.2 {}
C {lab_wire.sym} -480 -360 0 0 {name=l3 lab=X1}
C {lab_wire.sym} -560 -40 0 0 {name=l4 lab=Y1}
C {lab_pin.sym} -580 -280 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -580 -120 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -740 -440 0 0 {name=l7 lab=PB}
C {lab_pin.sym} -740 -120 0 0 {name=l8 lab=NCAS}
C {lab_pin.sym} -740 20 0 0 {name=l9 lab=IBN}
C {sky130_fd_pr/pfet_01v8.sym} 720 -440 0 1 {name=MP2 L=4 W=760.0 nf=76 mult=9 model=pfet_01v8 spiceprefix=X}
T {top 2.15 mA, wide: low VSDsat} 680 -410 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -280 0 1 {name=MC2 L=0.5 W=900 nf=90 mult=5 model=pfet_01v8_lvt spiceprefix=X}
T {cascode 0.7 mA, wide: low VSDsat} 680 -250 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -120 0 1 {name=MN2 L=0.5 W=240 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
T {cascode 0.7 mA, low VDSsat at 125 C} 680 -90 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 20 0 1 {name=MS2 L=4 W=750 nf=76 mult=2 model=nfet_01v8 spiceprefix=X}
T {fixed sink 0.5 mA, L 4 um, low density} 680 50 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 20 0 1 {name=MSC2 L=4 W=360 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
T {CMFB sink 0.2 mA, L 4 um, low density} 400 50 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 1 {name=M2 L=0.5 W=900 nf=90 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {gm/Id 16 at 1.45 mA, low VGS} 260 -170 0 1 0.2 0.2 {}
C {lab_wire.sym} 480 -360 0 0 {name=l10 lab=X2}
C {lab_wire.sym} 560 -40 0 0 {name=l11 lab=Y2}
C {lab_pin.sym} 580 -280 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 580 -120 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 740 -440 0 1 {name=l14 lab=PB}
C {lab_pin.sym} 740 -280 0 1 {name=l15 lab=PCAS}
C {lab_pin.sym} 740 -120 0 1 {name=l16 lab=NCAS}
C {lab_pin.sym} 740 20 0 1 {name=l17 lab=IBN}
C {lab_wire.sym} -880 -280 0 0 {name=l18 lab=PCAS}
C {lab_pin.sym} 460 20 0 1 {name=l19 lab=CMC}
C {lab_wire.sym} 0 -200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MT L=4 W=870 nf=87 mult=10 model=nfet_01v8 spiceprefix=X}
T {tail 2.9 mA, L 4 um, wide: VDS margin} 30 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 20 0 0 {name=l21 lab=IBN}
C {lab_wire.sym} -100 -100 0 0 {name=l22 lab=TAIL}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -170 0 0 {name=CL2 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
T {9 pF: own loop near 190 MHz} -835 -135 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -170 0 0 {name=CL1 model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
T {9 pF: own loop near 190 MHz} 875 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1340 590 0 0 {name=RS1 W=1.41 L=88 model=res_high_po spiceprefix=X mult=1}
T {CM sense, 20 kOhm} -1325 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1140 590 0 0 {name=CS1 model=cap_mim_m3_1 W=22 L=23 MF=1 spiceprefix=X}
T {1 pF: cancels sense lag} -1125 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -840 590 0 0 {name=RS2 W=1.41 L=88 model=res_high_po spiceprefix=X mult=1}
T {CM sense, 20 kOhm} -825 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -640 590 0 0 {name=CS2 model=cap_mim_m3_1 W=22 L=23 MF=1 spiceprefix=X}
T {1 pF: cancels sense lag} -625 632 0 0 0.2 0.2 {}
C {lab_pin.sym} -1420 560 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} -920 560 0 0 {name=l24 lab=OUTN}
C {lab_pin.sym} -860 590 0 0 {name=l25 lab=VSS}
C {lab_wire.sym} -560 680 0 0 {name=l26 lab=VS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -340 680 0 0 {name=ME1 L=1 W=48.0 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {error pair, 0.1 mA} -310 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 680 0 1 {name=ME2 L=1 W=48.0 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {error pair, 0.1 mA} 20 710 0 1 0.2 0.2 {}
C {lab_wire.sym} -140 680 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 840 0 0 {name=MET L=4 W=600 nf=60 mult=1 model=nfet_01v8 spiceprefix=X}
T {error tail 0.2 mA} -130 870 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 840 0 0 {name=l28 lab=IBN}
C {lab_wire.sym} -220 750 0 0 {name=l29 lab=ET}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 440 0 0 {name=MLA L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {diode, two thirds of current} -310 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -520 440 0 0 {name=MHA L=4 W=108 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
T {one third: CM gain x3} -490 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 440 0 1 {name=MLB L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {diode, two thirds of current} 20 470 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 440 0 1 {name=MHB L=4 W=108 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
T {one third: CM gain x3} 200 470 0 1 0.2 0.2 {}
C {lab_wire.sym} -400 540 0 0 {name=l30 lab=EA}
C {lab_wire.sym} 200 540 0 0 {name=l31 lab=EB}
C {lab_pin.sym} -540 440 0 0 {name=l32 lab=PB}
C {lab_pin.sym} 260 440 0 1 {name=l33 lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 440 0 0 {name=MO L=0.5 W=60.0 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror x3 into CMO} 470 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 840 0 0 {name=MD L=4 W=360 nf=36 mult=1 model=nfet_01v8 spiceprefix=X}
T {CMO diode, matches CMFB sink} 470 870 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 440 0 0 {name=l34 lab=EA}
C {lab_pin.sym} -1500 360 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -1500 940 0 0 {name=l36 lab=VSS}
N -1800 -440 -1800 -470 {lab=VDD}
N -1800 -470 -1800 -520 {lab=VDD}
N -1800 20 -1800 50 {lab=VSS}
N -1800 50 -1800 120 {lab=VSS}
N -1840 20 -1840 -40 {lab=NCAS}
N -1840 -40 -1800 -40 {lab=NCAS}
N -1800 -410 -1800 -200 {lab=NCAS}
N -1800 -200 -1800 -40 {lab=NCAS}
N -1800 -40 -1800 -10 {lab=NCAS}
N -1500 -440 -1500 -470 {lab=VDD}
N -1500 -470 -1500 -520 {lab=VDD}
N -1500 20 -1500 50 {lab=VSS}
N -1500 50 -1500 120 {lab=VSS}
N -1760 -440 -1540 -440 {lab=PB}
N -1540 -440 -1540 -380 {lab=PB}
N -1540 -380 -1500 -380 {lab=PB}
N -1500 -410 -1500 -380 {lab=PB}
N -1500 -380 -1500 -200 {lab=PB}
N -1500 -200 -1500 -10 {lab=PB}
N -1250 20 -1250 50 {lab=VSS}
N -1250 50 -1250 120 {lab=VSS}
N -1460 20 -1290 20 {lab=IBN}
N -1290 20 -1290 -40 {lab=IBN}
N -1290 -40 -1250 -40 {lab=IBN}
N -1250 -40 -1250 -10 {lab=IBN}
N -1250 -40 -1250 -120 {lab=IBN}
N -1330 -120 -1250 -120 {lab=IBN}
N -1000 -440 -1000 -470 {lab=VDD}
N -1000 -470 -1000 -520 {lab=VDD}
N -1000 20 -1000 50 {lab=VSS}
N -1000 50 -1000 120 {lab=VSS}
N -1250 -40 -1080 -40 {lab=IBN}
N -1080 -40 -1080 20 {lab=IBN}
N -1080 20 -1040 20 {lab=IBN}
N -1040 -440 -1040 -380 {lab=PCAS}
N -1040 -380 -1000 -380 {lab=PCAS}
N -1000 -410 -1000 -380 {lab=PCAS}
N -1000 -380 -1000 -280 {lab=PCAS}
N -1000 -280 -1000 -10 {lab=PCAS}
N -700 -440 -700 -470 {lab=VDD}
N -700 -470 -700 -520 {lab=VDD}
N -700 20 -700 50 {lab=VSS}
N -700 50 -700 120 {lab=VSS}
N -420 20 -420 50 {lab=VSS}
N -420 50 -420 120 {lab=VSS}
N -700 -410 -700 -360 {lab=X1}
N -700 -360 -700 -310 {lab=X1}
N -700 -250 -700 -200 {lab=OUTN}
N -700 -200 -700 -150 {lab=OUTN}
N -700 -90 -700 -40 {lab=Y1}
N -700 -40 -700 -10 {lab=Y1}
N -280 -230 -280 -360 {lab=X1}
N -280 -360 -700 -360 {lab=X1}
N -700 -40 -420 -40 {lab=Y1}
N -420 -40 -420 -10 {lab=Y1}
N -700 -280 -580 -280 {lab=VDD}
N -700 -120 -580 -120 {lab=VSS}
N -280 -170 -280 -100 {lab=TAIL}
N -280 -100 20 -100 {lab=TAIL}
N -280 -200 0 -200 {lab=VSS}
N 700 -440 700 -470 {lab=VDD}
N 700 -470 700 -520 {lab=VDD}
N 700 20 700 50 {lab=VSS}
N 700 50 700 120 {lab=VSS}
N 420 20 420 50 {lab=VSS}
N 420 50 420 120 {lab=VSS}
N 700 -410 700 -360 {lab=X2}
N 700 -360 700 -310 {lab=X2}
N 700 -250 700 -200 {lab=OUTP}
N 700 -200 700 -150 {lab=OUTP}
N 700 -90 700 -40 {lab=Y2}
N 700 -40 700 -10 {lab=Y2}
N 280 -230 280 -360 {lab=X2}
N 280 -360 700 -360 {lab=X2}
N 700 -40 420 -40 {lab=Y2}
N 420 -40 420 -10 {lab=Y2}
N 700 -280 580 -280 {lab=VDD}
N 700 -120 580 -120 {lab=VSS}
N 280 -170 280 -100 {lab=TAIL}
N 280 -100 20 -100 {lab=TAIL}
N 280 -200 0 -200 {lab=VSS}
N -1000 -280 -740 -280 {lab=PCAS}
N -420 -200 -320 -200 {lab=INP}
N 320 -200 420 -200 {lab=INN}
N -560 20 -460 20 {lab=CMC}
N 20 20 20 50 {lab=VSS}
N 20 50 20 120 {lab=VSS}
N 20 -10 20 -100 {lab=TAIL}
N -700 -200 -820 -200 {lab=OUTN}
N -820 -200 -900 -200 {lab=OUTN}
N -820 -140 -820 120 {lab=VSS}
N 700 -200 860 -200 {lab=OUTP}
N 860 -200 960 -200 {lab=OUTP}
N 860 -140 860 120 {lab=VSS}
N -1420 560 -1340 560 {lab=OUTP}
N -1340 560 -1140 560 {lab=OUTP}
N -920 560 -840 560 {lab=OUTN}
N -840 560 -640 560 {lab=OUTN}
N -1360 590 -1360 940 {lab=VSS}
N -1340 620 -1340 680 {lab=VS}
N -1140 620 -1140 680 {lab=VS}
N -840 620 -840 680 {lab=VS}
N -640 620 -640 680 {lab=VS}
N -1340 680 -1140 680 {lab=VS}
N -1140 680 -840 680 {lab=VS}
N -840 680 -640 680 {lab=VS}
N -640 680 -360 680 {lab=VS}
N 80 680 180 680 {lab=VCMREF}
N -320 680 -140 680 {lab=VSS}
N -140 680 40 680 {lab=VSS}
N -320 710 -320 750 {lab=ET}
N -320 750 -140 750 {lab=ET}
N -140 750 40 750 {lab=ET}
N 40 750 40 710 {lab=ET}
N -140 840 -140 870 {lab=VSS}
N -140 870 -140 940 {lab=VSS}
N -140 810 -140 750 {lab=ET}
N -320 440 -320 410 {lab=VDD}
N -320 410 -320 360 {lab=VDD}
N -500 440 -500 410 {lab=VDD}
N -500 410 -500 360 {lab=VDD}
N 40 440 40 410 {lab=VDD}
N 40 410 40 360 {lab=VDD}
N 220 440 220 410 {lab=VDD}
N 220 410 220 360 {lab=VDD}
N -360 440 -360 500 {lab=EA}
N -360 500 -320 500 {lab=EA}
N -320 470 -320 500 {lab=EA}
N -320 500 -320 540 {lab=EA}
N -500 470 -500 540 {lab=EA}
N -500 540 -320 540 {lab=EA}
N 80 440 80 500 {lab=EB}
N 80 500 40 500 {lab=EB}
N 40 470 40 500 {lab=EB}
N 40 500 40 540 {lab=EB}
N 220 470 220 540 {lab=EB}
N 220 540 40 540 {lab=EB}
N -320 540 -320 650 {lab=EA}
N 40 540 40 650 {lab=EB}
N 460 440 460 410 {lab=VDD}
N 460 410 460 360 {lab=VDD}
N 460 840 460 870 {lab=VSS}
N 460 870 460 940 {lab=VSS}
N 420 840 420 780 {lab=CMO}
N 420 780 460 780 {lab=CMO}
N 460 470 460 680 {lab=CMO}
N 460 680 460 780 {lab=CMO}
N 460 780 460 810 {lab=CMO}
N 460 680 560 680 {lab=CMO}
N -1900 -520 -1800 -520 {lab=VDD}
N -1800 -520 -1500 -520 {lab=VDD}
N -1500 -520 -1000 -520 {lab=VDD}
N -1000 -520 -700 -520 {lab=VDD}
N -700 -520 700 -520 {lab=VDD}
N -1900 120 -1800 120 {lab=VSS}
N -1800 120 -1500 120 {lab=VSS}
N -1500 120 -1250 120 {lab=VSS}
N -1250 120 -1000 120 {lab=VSS}
N -1000 120 -820 120 {lab=VSS}
N -820 120 -700 120 {lab=VSS}
N -700 120 -420 120 {lab=VSS}
N -420 120 20 120 {lab=VSS}
N 20 120 420 120 {lab=VSS}
N 420 120 700 120 {lab=VSS}
N 700 120 860 120 {lab=VSS}
N -1500 360 -500 360 {lab=VDD}
N -500 360 -320 360 {lab=VDD}
N -320 360 40 360 {lab=VDD}
N 40 360 220 360 {lab=VDD}
N 220 360 460 360 {lab=VDD}
N -1500 940 -1360 940 {lab=VSS}
N -1360 940 -140 940 {lab=VSS}
N -140 940 460 940 {lab=VSS}
