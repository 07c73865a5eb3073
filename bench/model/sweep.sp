* model bench: DC sweep with the LO running, carrier over the first cycles from the operating point
* levels and cycles are set by the bench; a quarter cycle more, so that the written times reach the window
.param flo=2.4e9 vin=0 code=32 tmax=4p
* LO through 50 ohm with 25 ps edges; at the operating point LOP is high
vlop lop_s 0 pulse({vdd} 0 0 25p 25p {0.5/flo-25p} {1/flo})
vlon lon_s 0 pulse(0 {vdd} 0 25p 25p {0.5/flo-25p} {1/flo})
vinp inp_s inp_c dc {vin/2}
vinn inn_s inn_c dc {-vin/2}
.include channel.inc
.options reltol=1e-4 vntol=1e-6 abstol=1e-12 method=gear
.tran {tmax} {(cycles+0.25)/flo} 0 {tmax}
.save v(outp) v(outn) v(xdut.gp) v(xdut.gn)
