* lo_buffer gate edges into the quad, the two cells alone
.include ../../build/xschem/lo_buffer.spice
.include ../../build/xschem/mixer_quad.spice
.param flo=2.4e9

vdd vdd 0 {vdd}
vbuffer vdd vddb 0

* LO through 50 ohm with 25 ps edges; at the operating point LOP is high
vlop lop_s 0 pulse({vdd} 0 0 25p 25p {0.5/flo-25p} {1/flo})
vlon lon_s 0 pulse(0 {vdd} 0 25p 25p {0.5/flo-25p} {1/flo})
rlop lop_s lop 50
rlon lon_s lon 50

xbuffer lop lon gp gn vddb 0 lo_buffer
xquad qp qn gp gn outp outn 0 mixer_quad

* Q at VCMQ = 2/9 VDD
vqp qp 0 {2/9*vdd}
vqn qn 0 {2/9*vdd}

* next driver stage: 100 ohm differential around VCMQ
rlp outp ocm 50
rln outn ocm 50
vocm ocm 0 {2/9*vdd}
clp outp 0 0.25p
cln outn 0 0.25p

.options reltol=1e-4 method=gear
.tran 1p {10/flo} 0 1p
.save v(gp) v(gn) v(vdd) i(vbuffer)

.control
set num_threads=1
run
let supply = v(vdd)[0]
let low = 0.2 * supply
let high = 0.8 * supply
* 20 to 80% in the fifth LO cycle
meas tran gp_rise trig v(gp) val=$&low rise=5 targ v(gp) val=$&high rise=5
meas tran gp_fall trig v(gp) val=$&high fall=5 targ v(gp) val=$&low fall=5
meas tran gn_rise trig v(gn) val=$&low rise=5 targ v(gn) val=$&high rise=5
meas tran gn_fall trig v(gn) val=$&high fall=5 targ v(gn) val=$&low fall=5
* supply over cycles 5 to 8
meas tran ibuffer avg i(vbuffer) from=1.6667n to=3.3333n
* the slower of GP and GN
let rise_ps = 1e12 * (gp_rise + gn_rise + abs(gp_rise - gn_rise)) / 2
let fall_ps = 1e12 * (gp_fall + gn_fall + abs(gp_fall - gn_fall)) / 2
let edge_ps = (rise_ps + fall_ps + abs(rise_ps - fall_ps)) / 2
let power_mw = ibuffer * supply * 1e3
print rise_ps fall_ps edge_ps power_mw
.endc
.end
