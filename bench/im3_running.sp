* dumtanh two-tone IM3 through the running LO, 200 mV at 4 and 6 MHz, code 32
.include ../spice/dumtanh.spice
.param flo=2.4e9 code=32
* the carrier runs' maximum step (doc/reltol.rst)
.param tmax=8p

* supply
vdd vdd 0 {vdd}

* LO through 50 ohm with 25 ps edges, running from the operating point
vlop lop_s 0 pulse({vdd} 0 0 25p 25p {0.5/flo-25p} {1/flo})
vlon lon_s 0 pulse(0 {vdd} 0 25p 25p {0.5/flo-25p} {1/flo})
rlop lop_s lop 50
rlon lon_s lon 50

* two tones around VCM through 50 ohm, 200 mV peak differential each
einp inp_c 0 vcm 0 1
einn inn_c 0 vcm 0 1
vinp1 inp_1 inp_c sin(0 0.1 4e6)
vinp2 inp_s inp_1 sin(0 0.1 6e6)
vinn1 inn_1 inn_c sin(0 -0.1 4e6)
vinn2 inn_s inn_1 sin(0 -0.1 6e6)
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

* 500 ns to settle, then a 1 us window of whole tone and LO periods
.options reltol=1e-4 vntol=1e-6 abstol=1e-12 method=gear
.tran {tmax} 1.5u 0 {tmax}
.save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.vcmq)
.save @m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[vth]
.control
set num_threads=1
run
wrdata im3_running.dat v(outp)-v(outn) v(xdut.gp) v(xdut.gn)
wrdata im3_running_vth.dat @m.xdut.xquad.xm1.msky130_fd_pr__nfet_01v8[vth] v(xdut.vcmq)
rusage all
* batch mode would run the deck a second time
quit
.endc
.end
