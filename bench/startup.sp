* dumtanh start-up: 1 us supply ramp, and both bias cores released from zero current at full supply
.include ../spice/dumtanh.spice

* ramped copy
vdd1 vdd1 0 pwl(0 0 1u {vdd})
elop1 lop1_s 0 vdd1 0 1
rlop1 lop1_s lop1 50
rlon1 0 lon1 50
ecm1 cm1 0 vcm1 0 1
rinp1 cm1 inp1 50
rinn1 cm1 inn1 50
rt1 0 t1 1k
et5a t5a 0 vdd1 0 1
rt5a t5a trim5a 1k
xramp inp1 inn1 vcm1 lop1 lon1 outp1 outn1 trim5a t1 t1 t1 t1 t1 vdd1 0 dumtanh
rload1 outp1 outn1 100
clp1 outp1 0 0.25p
cln1 outn1 0 0.25p

* held copy: the core starts at zero current, the supply is steady
vdd2 vdd2 0 {vdd}
rlop2 vdd2 lop2 50
rlon2 0 lon2 50
ecm2 cm2 0 vcm2 0 1
rinp2 cm2 inp2 50
rinn2 cm2 inn2 50
rt2 0 t2 1k
rt5b vdd2 trim5b 1k
xheld inp2 inn2 vcm2 lop2 lon2 outp2 outn2 trim5b t2 t2 t2 t2 t2 vdd2 0 dumtanh
rload2 outp2 outn2 100
clp2 outp2 0 0.25p
cln2 outn2 0 0.25p
.ic v(xheld.xbias.vbn)=0 v(xheld.xbias.vbp)={vdd} v(xheld.xbias.zga)=0 v(xheld.xbias.zpb)={vdd} v(xheld.xbias.zpc)={vdd}

.options reltol=1e-4 method=gear
.tran 5n 30u 0 5n
.save v(xramp.xbias.rs) v(xheld.xbias.rs) v(xramp.xbias.zb) v(xramp.xbias.ze2) v(xheld.xbias.zb) v(xheld.xbias.ze2) v(xramp.qcm) v(xheld.qcm) v(xramp.vcmq) v(xheld.vcmq) v(xramp.fp) v(xramp.fn) v(xheld.fp) v(xheld.fn) v(vcm1) v(vcm2)
.control
set num_threads=1
run
wrdata startup_ramp.dat v(xramp.xbias.rs) v(xramp.xbias.zb)-v(xramp.xbias.ze2) 0.5*(v(xramp.fp)+v(xramp.fn))-v(vcm1) v(xramp.qcm)-v(xramp.vcmq)
wrdata startup_held.dat v(xheld.xbias.rs) v(xheld.xbias.zb)-v(xheld.xbias.ze2) 0.5*(v(xheld.fp)+v(xheld.fn))-v(vcm2) v(xheld.qcm)-v(xheld.vcmq)
rusage all
* batch mode would run the deck a second time
quit
.endc
.end
