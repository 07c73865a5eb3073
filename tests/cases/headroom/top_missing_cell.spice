* one stage and a cell no netlist holds
.subckt dumtanh INP INN OUTP OUTN VDD VSS
xa INP INN AP AN VDD VSS stage
xf AP AN FP FN VDD VSS lowpass_filter
.ends dumtanh
