* The cells of bench gain
* doublet
.subckt doublet FP FN DP DN QP QN VCTRL QCM IBN VDD VSS
.ends
* mixer_quad
.subckt mixer_quad QP QN GP GN OUTP OUTN VSS
.ends
