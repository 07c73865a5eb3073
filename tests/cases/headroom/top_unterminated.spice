* no .ends
.subckt dumtanh INP INN OUTP OUTN VDD VSS
xa INP INN AP AN VDD VSS stage
