* dumtanh conversion gain, power and common modes, 200 mV DC in, 100 LO cycles
.include ../spice/dumtanh.spice
.param flo=2.4e9 vin=0.2 code=32
* maximum time step, also of the trim runs; doc/reltol.rst compares 1, 2, 4 and 8 ps
.param tmax=8p

* supply
vdd vdd 0 {vdd}

* LO through 50 ohm with 25 ps edges; at the operating point LOP is high
vlop lop_s 0 pulse({vdd} 0 0 25p 25p {0.5/flo-25p} {1/flo})
vlon lon_s 0 pulse(0 {vdd} 0 25p 25p {0.5/flo-25p} {1/flo})
rlop lop_s lop 50
rlon lon_s lon 50

* baseband around VCM through 50 ohm
einp inp_c 0 vcm 0 1
einn inn_c 0 vcm 0 1
vinp inp_s inp_c dc {vin/2}
vinn inn_s inn_c dc {-vin/2}
rinp inp_s inp 50
rinn inn_s inn 50

* trim code from the register file
vt5 t5 0 {vdd*floor(code/32)}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

xdut inp inn vcm lop lon outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 dumtanh

* next driver stage
rload outp outn 100
clp outp 0 0.25p
cln outn 0 0.25p

.options reltol=1e-4 vntol=1e-6 abstol=1e-12 method=gear
.tran {tmax} {100/flo} 0 {tmax}

* switch gate edges, 20 to 80%, in the tenth LO cycle
.meas tran gate_rise_s trig v(xdut.gp) val='0.2*vdd' rise=10 targ v(xdut.gp) val='0.8*vdd' rise=10
.meas tran gate_fall_s trig v(xdut.gp) val='0.8*vdd' fall=10 targ v(xdut.gp) val='0.2*vdd' fall=10
.save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.qp) v(xdut.qn) v(xdut.vcmq) v(vcm) v(xdut.fp) v(xdut.fn) v(xdut.xfilter.o1p) v(xdut.xfilter.o1n) vdd#branch
* switch threshold with the quad static, at the operating point
.save @m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[vth]
* fold and sink margins over the LO cycles
.save @m.xdut.xgm.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xgm.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xgm.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xgm.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xgm.xms1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xgm.xms1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xgm.xms2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xgm.xms2.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
run
wrdata gain_out.dat v(outp)-v(outn) v(xdut.gp) v(xdut.gn)
wrdata gain_margin.dat abs(@m.xdut.xgm.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xgm.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) abs(@m.xdut.xgm.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xgm.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]) abs(@m.xdut.xgm.xms1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xgm.xms1.msky130_fd_pr__nfet_01v8[vdsat]) abs(@m.xdut.xgm.xms2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xgm.xms2.msky130_fd_pr__nfet_01v8[vdsat])
wrdata gain_cm.dat vdd#branch 0.5*(v(xdut.qp)+v(xdut.qn)) v(xdut.vcmq) 0.5*(v(xdut.fp)+v(xdut.fn)) v(vcm) 0.5*(v(xdut.xfilter.o1p)+v(xdut.xfilter.o1n))
wrdata gain_vth.dat @m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[vth]
rusage all
* batch mode would run the deck a second time
quit
.endc
.end
