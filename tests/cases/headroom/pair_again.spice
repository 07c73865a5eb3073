* a later copy of pair, which ngspice ignores
.subckt pair INP INN OUTP OUTN TAIL VSS
XM9 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
