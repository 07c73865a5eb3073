* model bench: transistor IM3 with the quad static, two 200 mV tones at 4 and 6 MHz, code 32
.param code=32
* LO held static: LOP high, LON low
vlop lop_s 0 {vdd}
vlon lon_s 0 0
vinp1 inp_1 inp_c sin(0 0.1 4e6)
vinp2 inp_s inp_1 sin(0 0.1 6e6)
vinn1 inn_1 inn_c sin(0 -0.1 4e6)
vinn2 inn_s inn_1 sin(0 -0.1 6e6)
.include channel.inc
.options reltol=1e-4 vntol=1e-6 abstol=1e-12 method=gear
.tran 0.1n 1.5u 0 0.4n
.save v(outp) v(outn) v(xdut.fp) v(xdut.fn)
.control
set num_threads=1
run
wrdata twotone.dat v(outp)-v(outn) v(xdut.fp)-v(xdut.fn)
rusage all
quit
.endc
.end
