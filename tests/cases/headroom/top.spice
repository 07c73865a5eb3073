* two stages in a row
.subckt dumtanh INP INN OUTP OUTN VDD VSS
xa INP INN AP AN VDD VSS stage
xb AP AN OUTP OUTN VDD VSS stage
xw AP VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=1
.ends dumtanh
