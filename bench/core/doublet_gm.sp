* doublet Gm at zero differential input, the cell alone with its load CM loop
.include ../../build/xschem/doublet.spice
.include ../../build/xschem/load_cmfb.spice

vdd vdd 0 {vdd}
vmeas vdd vddd 0

* bias: 20 uA from resistors to VDD into the IBN diodes (about 0.6 V)
ribn1 vdd ibn1 60k
ribn2 vdd ibn2 60k
* VCMQ = 0.27 VDD from a divider
rq1 vdd vcmq 73k
rq2 vcmq 0 27k

* VCMF = VGS of a unit input finger at the narrow pair's density + 0.3 V
rrep vdd rep 64k
xrep rep rep 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
vcm cm rep 0.3

* input around VCMF through 50 ohm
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
op
let idoublet_ma = i(vmeas)*1e3
print idoublet_ma
dc vdif -0.02 0.02 0.002
let idiff = i(vip) - i(vin)
let g = deriv(idiff)
meas dc gm0 find g at=0
let gm_ms = gm0*1e3
print gm_ms
.endc
.end
