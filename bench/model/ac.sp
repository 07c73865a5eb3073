* model bench: filter response from the source to the doublet gates, quad static, code 32
.param code=32
* LO held static: LOP high, LON low
vlop lop_s 0 {vdd}
vlon lon_s 0 0
vinp inp_s inp_c dc 0 ac 0.5
vinn inn_s inn_c dc 0 ac -0.5
.include channel.inc
.options reltol=1e-4 vntol=1e-6 abstol=1e-12
.control
set num_threads=1
save xdut.fp xdut.fn
ac dec 40 10k 200meg
wrdata filter_ac.dat v(xdut.fp)-v(xdut.fn)
quit
.endc
.end
