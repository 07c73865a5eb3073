* The cells of bench gain
* doublet, extracted by the project
* doublet
.subckt doublet FP FN DP DN QP QN VCTRL QCM IBN VDD VSS
.ends
* mixer_quad, extracted by the project
* mixer_quad
.subckt mixer_quad QP QN GP GN OUTP OUTN VSS
.ends
* bias
.subckt bias VCMF VCMQ IBF1 IBF2 IBGM IBCM IBDAC VDD VSS
.ends
