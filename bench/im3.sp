* dumtanh baseband IM3, two 200 mV tones at 4 and 6 MHz, quad held static, codes 0, 32 and 63
.include ../spice/dumtanh.spice
.param code=32

* supply
vdd vdd 0 {vdd}

* LO held static: LOP high, LON low
vlop lop_s 0 {vdd}
vlon lon_s 0 0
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

.options reltol=1e-4 vntol=1e-6 abstol=1e-12 method=gear
.tran 0.1n 1.5u 0 0.4n
.save v(outp) v(outn)
.control
set num_threads=1
foreach c 0 32 63
  alterparam code=$c
  reset
  run
  wrdata im3_code$c v(outp)-v(outn)
  destroy all
end
rusage all
* batch mode would run the deck a second time
quit
.endc
.end
