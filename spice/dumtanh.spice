* dumtanh: in-phase transmit channel, baseband to 2.4 GHz

.subckt dumtanh INP INN VCM LOP LON OUTP OUTN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* references and bias currents
xbias VCM VCMQ IBF1 IBF2 IBGM IBCM IBDAC VDD VSS bias

* baseband low-pass
xfilter INP INN FP FN VCM IBF1 IBF2 VDD VSS lowpass_filter

* transconductor, fold and its load common-mode loop
xgm FP FN DP DN QP QN VCTRL QCM IBGM VDD VSS doublet
xcmfb QCM VCMQ VCTRL IBCM VDD VSS load_cmfb

* offset trim at the doublet drains
xdac DP DN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBDAC VDD VSS offset_dac

* LO path; LOP high and LON low hold QP on OUTP and QN on OUTN
xlo LOP LON GP GN VDD VSS lo_buffer
xquad QP QN GP GN OUTP OUTN VSS mixer_quad

* wire loads between the drawn blocks, at about 0.15 fF/um, from the floorplan of the README
* (the filter a column at the left, the doublet beside its output bus with its ports on its left
* edge, the DAC under the doublet, bias, load_cmfb, quad and LO buffers under the doublet's Q
* corner): F about 300 um from the filter's output ports to the doublet's trunks, D about 350 um
* up from the DAC, QCM about 150 um, Q and OUT under 50 um, where the kit's smallest MIM (9.2 fF
* at tt) is more than they are. The LO buffers abut the quad, so G has no wire beyond the cells'
* own straps.
xwfp FP VSS sky130_fd_pr__cap_mim_m3_1 W=4.6 L=4.6 m=1
xwfn FN VSS sky130_fd_pr__cap_mim_m3_1 W=4.6 L=4.6 m=1
xwdp DP VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
xwdn DN VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
xwqcm QCM VSS sky130_fd_pr__cap_mim_m3_1 W=3.2 L=3.2 m=1
xwqp QP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
xwqn QN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
xwop OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
xwon OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1

.ends dumtanh
