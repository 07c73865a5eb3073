* load CM loop gain, broken at VCTRL (Middlebrook voltage and current injection)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/doublet.spice
.include ../../build/xschem/load_cmfb.spice
.temp 27
.param vsup=1.8

* two identical copies: copy 1 gets the voltage injection, copy 2 the current injection
.subckt loop vcb vca vdd vcm
ib1 vdd ibn1 20u
ib2 vdd ibn2 20u
vcmq vcmq 0 {0.27*vsup}
rsp vcm fp 50
rsn vcm fn 50
xdut fp fn dp dn qp qn vcb qcm ibn1 vdd 0 doublet
xcm qcm vcmq vca ibn2 vdd 0 load_cmfb
rqp qp op 60
rqn qn on 60
rload op on 100
.ends

vdd vdd 0 {vsup}
vcm cm 0 0.95

x1 vb1 va1 vdd cm loop
vinj1 vb1 va1 dc 0 ac 1

x2 vb2 va2 vdd cm loop
vinj2 vb2 va2 dc 0
iinj2 0 vb2 dc 0 ac 1

.control
set num_threads=1
op
let vgs = v(x1.fp) - v(x1.xdut.s1p)
alter vcm dc = vgs + 0.3
op
let vgs = v(x1.fp) - v(x1.xdut.s1p)
alter vcm dc = vgs + 0.3

ac dec 40 1k 3g
let tv = -v(va1)/v(vb1)
let iret = i(vinj2)
let ti = iret/(1 - iret)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tmag=0 fall=1
meas ac ph_ugf find tph when tmag=0 fall=1
let dc_gain_db = tmag[0]
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
print dc_gain_db ugf_mhz pm_deg
.endc
.end
