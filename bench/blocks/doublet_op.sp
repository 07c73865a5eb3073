* doublet operating point, current and Gm at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/doublet.spice
.include ../../build/xschem/load_cmfb.spice
.temp 27
.param vsup=1.8

* supplies and bias
vdd vdd 0 {vsup}
vmeas vdd vddd 0
ib1 vdd ibn1 20u
ib2 vdd ibn2 20u
vcmq vcmq 0 {0.27*vsup}

* input around VCMF through 50 ohm
vcm cm 0 0.95
vdif dif 0 0
einp inp cm dif 0 0.5
einn inn cm dif 0 -0.5
rsp inp fp 50
rsn inn fn 50

xdut fp fn dp dn qp qn vctrl qcm ibn1 vddd 0 doublet
xcm qcm vcmq vctrl ibn2 vdd 0 load_cmfb

* switch stand-ins and load
rqp qp qp1 60
rqn qn qn1 60
vip qp1 op 0
vin qn1 on 0
rload op on 100

.control
set num_threads=1
* VCMF = VGS of the unit input device at rest + 0.3 V
op
let vgs = v(fp) - v(xdut.s1p)
alter vcm dc = vgs + 0.3
op
let vgs = v(fp) - v(xdut.s1p)
alter vcm dc = vgs + 0.3
op
let vgs = v(fp) - v(xdut.s1p)
let idn = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let vcmf = v(cm)
let narrow_vgs_v = vgs
let narrow_id_ma = idn*1e3
let narrow_ua_per_um = idn*1e6/240
let idoublet_ma = i(vmeas)*1e3
let itotal_ma = -i(vdd)*1e3
let icmfb_ma = itotal_ma - idoublet_ma - 0.04
let qcm_err_mv = ((v(qp) + v(qn))/2 - v(vcmq))*1e3
let dp_v = v(dp)
let dn_v = v(dn)
let vdd_minus_d_v = v(vdd) - v(dp)
let vctrl_v = v(vctrl)
let fb_v = v(xdut.fb)
let ifold_ma = @m.xdut.xmf1.msky130_fd_pr__pfet_01v8_lvt[id]*1e3
let iload_ma = @m.xdut.xml1.msky130_fd_pr__pfet_01v8_lvt[id]*1e3
let isink_ma = @m.xdut.xms1.msky130_fd_pr__nfet_01v8[id]*1e3
print vcmf narrow_vgs_v narrow_id_ma narrow_ua_per_um idoublet_ma itotal_ma icmfb_ma qcm_err_mv dp_v dn_v vdd_minus_d_v vctrl_v fb_v ifold_ma iload_ma isink_ma

* Gm: slope at zero, chord and slope at 200 mV
dc vdif -0.21 0.21 0.002
let idiff = i(vip) - i(vin)
let g = deriv(idiff)
meas dc gm0 find g at=0
meas dc gm200 find g at=0.2
meas dc ip200 find idiff at=0.2
meas dc in200 find idiff at=-0.2
let gm_ms = gm0*1e3
let gm_200mv_slope_ms = gm200*1e3
let gm_200mv_chord_ms = (ip200 - in200)/0.4*1e3
print gm_ms gm_200mv_slope_ms gm_200mv_chord_ms
.endc
.end
