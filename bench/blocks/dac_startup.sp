* offset DAC start-up at code 63 and its gate-line filter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/offset_dac.spice
.temp 27
.param vsup=1.8

* supply, bias and D levels ramp together in 1 us
vdd vdd 0 pwl(0 0 1u {vsup})
ib vdd ibn pwl(0 0 1u 20u)
vcm cm 0 pwl(0 0 1u 0.95)
vdp dp 0 pwl(0 0 1u {vsup-0.35})
vdn dn 0 pwl(0 0 1u {vsup-0.35})

* code 63: every group to DP
et t 0 vdd 0 1
xdut dp dn t t t t t t ibn vdd 0 offset_dac

* small-signal probe of the filter: AC current into the diode node
iac 0 xdut.nx dc 0 ac 1u

.options reltol=1e-4 method=gear
.save i(vdp) i(vdn) v(xdut.nx) v(xdut.nxf)
.control
set num_threads=1
tran 10n 20u
let idif = i(vdn) - i(vdp)
let fin = idif[length(idif)-1]
let err = abs(idif/fin - 1)
meas tran t_settle_1pct when err=0.01 fall=last
let tmp = abs(v(xdut.nx)/v(xdut.nx)[length(idif)-1] - 1)
meas tran t_nx_1pct when tmp=0.01 fall=last
let idif_ua = fin*1e6
let settle_us = t_settle_1pct*1e6
let nx_settle_us = t_nx_1pct*1e6
print idif_ua settle_us nx_settle_us
destroy all
op
ac dec 20 1k 10meg
let h = abs(v(xdut.nxf)/v(xdut.nx))
meas ac f_pole_hz when h=0.7071
meas ac h_1meg find h at=1e6
let f_pole_khz = f_pole_hz/1e3
let h_1meg_db = 20*log10(h_1meg)
print f_pole_khz h_1meg_db
.endc
.end
