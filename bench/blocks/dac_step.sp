* offset DAC step and range referred to the doublet input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/doublet.spice
.include ../../build/xschem/load_cmfb.spice
.include ../../build/xschem/offset_dac.spice
.temp 27
.param vsup=1.8

vdd vdd 0 {vsup}
vmd vdd vddac 0
ib1 vdd ibn1 20u
ib2 vdd ibn2 20u
ib3 vdd ibn3 20u
vcmq vcmq 0 {0.27*vsup}

vcm cm 0 0.95
vdif dif 0 0
einp inp cm dif 0 0.5
einn inn cm dif 0 -0.5
rsp inp fp 50
rsn inn fn 50

xdut fp fn dp dn qp qn vctrl qcm ibn1 vdd 0 doublet
xcm qcm vcmq vctrl ibn2 vdd 0 load_cmfb
xdac dp1 dn1 t0 t1 t2 t3 t4 t5 ibn3 vddac 0 offset_dac
vdp dp dp1 0
vdn dn dn1 0

* trim code, reset value 32
vb0 t0 0 0
vb1 t1 0 0
vb2 t2 0 0
vb3 t3 0 0
vb4 t4 0 0
vb5 t5 0 {vsup}

rqp qp qp1 60
rqn qn qn1 60
vip qp1 op 0
vin qn1 on 0
rload op on 100

.control
set num_threads=1
op
let vgs = v(fp) - v(xdut.s1p)
alter vcm dc = vgs + 0.3
op
let vgs = v(fp) - v(xdut.s1p)
alter vcm dc = vgs + 0.3
let vsx = v(vdd)
set vsup = "$&vsx"

* Gm at code 32 from +-1 mV
alter vdif dc = 1e-3
op
let ipos = i(vip) - i(vin)
set ipos = "$&ipos"
alter vdif dc = -1e-3
op
let gm = ($ipos - (i(vip) - i(vin)))/2e-3
set gm = "$&gm"
alter vdif dc = 0

* codes 0, 31, 32, 63
alter vb5 dc = 0
op
let x = -(i(vip) - i(vin))/$gm
set vos0 = "$&x"
let x = i(vdp) - i(vdn)
set id0 = "$&x"
alter vb0 dc = $vsup
alter vb1 dc = $vsup
alter vb2 dc = $vsup
alter vb3 dc = $vsup
alter vb4 dc = $vsup
op
let x = -(i(vip) - i(vin))/$gm
set vos31 = "$&x"
let idac_ma = i(vmd)*1e3
print idac_ma
alter vb5 dc = $vsup
op
let x = -(i(vip) - i(vin))/$gm
set vos63 = "$&x"
let x = (i(vdp) - i(vdn) - $id0)/126
set iu = "$&x"
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
op
let x = -(i(vip) - i(vin))/$gm
set vos32 = "$&x"

let gm_ms = $gm*1e3
let iu_ua = $iu*1e6
let iu_over_gm_mv = $iu/$gm*1e3
let step_mv = ($vos63 - $vos0)/63*1e3
let carry_step_mv = ($vos32 - $vos31)*1e3
let range_lo_mv = $vos0*1e3
let range_hi_mv = $vos63*1e3
let offset_code32_mv = $vos32*1e3
print gm_ms iu_ua iu_over_gm_mv step_mv carry_step_mv range_lo_mv range_hi_mv offset_code32_mv
.endc
.end
