* doublet headroom over a +-400 mV differential DC sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/doublet.spice
.include ../../build/xschem/load_cmfb.spice
.temp 27
.param vsup=1.8

vdd vdd 0 {vsup}
ib1 vdd ibn1 20u
ib2 vdd ibn2 20u
vcmq vcmq 0 {0.27*vsup}

vcm cm 0 0.95
vdif dif 0 0
einp inp cm dif 0 0.5
einn inn cm dif 0 -0.5
rsp inp fp 50
rsn inn fn 50

xdut fp fn dp dn qp qn vctrl qcm ibn1 vdd 0 doublet
xcm qcm vcmq vctrl ibn2 vdd 0 load_cmfb

rqp qp qp1 60
rqn qn qn1 60
vip qp1 op 0
vin qn1 on 0
rload op on 100

.control
set num_threads=1
op
let vgs = v(fp) - v(xdut.s1p)
alter vcm dc = vgs + 0.3
op
let vgs = v(fp) - v(xdut.s1p)
alter vcm dc = vgs + 0.3

save @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmt3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmt4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xml2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xms1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xms1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xms2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xms2.msky130_fd_pr__nfet_01v8[vdsat]
save v(qp) v(qn) v(dp) v(dn)
dc vdif -0.4 0.4 0.01

let tail_m = vecmin(@m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
let t = vecmin(@m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt2.msky130_fd_pr__nfet_01v8[vdsat])
let tail_m = min(tail_m, t)
let t = vecmin(@m.xdut.xmt3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt3.msky130_fd_pr__nfet_01v8[vdsat])
let tail_m = min(tail_m, t)
let t = vecmin(@m.xdut.xmt4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt4.msky130_fd_pr__nfet_01v8[vdsat])
let tail_m = min(tail_m, t)

let in_narrow_m = vecmin(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let t = vecmin(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let in_narrow_m = min(in_narrow_m, t)
let in_wide_m = vecmin(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let t = vecmin(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let in_wide_m = min(in_wide_m, t)

let load_m = vecmin(@m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let t = vecmin(@m.xdut.xml2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xml2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let load_m = min(load_m, t)
let fold_m = vecmin(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let t = vecmin(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let fold_m = min(fold_m, t)

let sink_m = vecmin(@m.xdut.xms1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xms1.msky130_fd_pr__nfet_01v8[vdsat])
let t = vecmin(@m.xdut.xms2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xms2.msky130_fd_pr__nfet_01v8[vdsat])
let sink_m = min(sink_m, t)

let if1 = abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[id])
let if2 = abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8_lvt[id])
let fold_min_ma = min(vecmin(if1), vecmin(if2))*1e3
let qmin = min(vecmin(v(qp)), vecmin(v(qn)))
let qmax = max(vecmax(v(qp)), vecmax(v(qn)))
let dmin = min(vecmin(v(dp)), vecmin(v(dn)))

let tail_margin_mv = tail_m*1e3
let input_narrow_margin_mv = in_narrow_m*1e3
let input_wide_margin_mv = in_wide_m*1e3
let load_margin_mv = load_m*1e3
let fold_margin_mv = fold_m*1e3
let sink_margin_mv = sink_m*1e3
let min_margin_mv = min(min(min(tail_margin_mv, input_narrow_margin_mv), min(input_wide_margin_mv, load_margin_mv)), min(fold_margin_mv, sink_margin_mv))
print tail_margin_mv input_narrow_margin_mv input_wide_margin_mv load_margin_mv fold_margin_mv sink_margin_mv min_margin_mv fold_min_ma qmin qmax dmin
.endc
.end
