* doublet two-tone IM3 of the differential load current, 4 and 6 MHz at 200 mV peak each
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/doublet.spice
.include ../../build/xschem/load_cmfb.spice
.temp 27
.param vsup=1.8
.options reltol=1e-4 vntol=1e-6 abstol=1e-12

vdd vdd 0 {vsup}
ib1 vdd ibn1 20u
ib2 vdd ibn2 20u
vcmq vcmq 0 {0.27*vsup}

vcm cm 0 0.95
vt1 dif t2 dc 0 sin(0 0.2 4meg)
vt2 t2 0 dc 0 sin(0 0.2 6meg)
einp inp cm dif 0 0.5
einn inn cm dif 0 -0.5
rsp inp fp 50
rsn inn fn 50

xdut fp fn dp dn qp qn vctrl qcm ibn1 vdd 0 doublet
xcm qcm vcmq vctrl ibn2 vdd 0 load_cmfb

rqp qp op 60
rqn qn on 60
rload op on 100

.control
set num_threads=1
op
let vgs = v(fp) - v(xdut.s1p)
alter vcm dc = vgs + 0.3
op
let vgs = v(fp) - v(xdut.s1p)
alter vcm dc = vgs + 0.3

save op on
* 1 us window of exactly 4096 points (two periods of the 2 MHz grid)
tran 244.140625p 1.499755859375u 0.5u 0.5n
let il = (v(op) - v(on))/100
linearize il
let ph = 2*pi*(time - time[0])
let a2 = 2*sqrt(mean(il*cos(2e6*ph))^2 + mean(il*sin(2e6*ph))^2)
let a4 = 2*sqrt(mean(il*cos(4e6*ph))^2 + mean(il*sin(4e6*ph))^2)
let a6 = 2*sqrt(mean(il*cos(6e6*ph))^2 + mean(il*sin(6e6*ph))^2)
let a8 = 2*sqrt(mean(il*cos(8e6*ph))^2 + mean(il*sin(8e6*ph))^2)
let tone_ma = (a4 + a6)/2*1e3
let im3_low_dbc = 20*log10(a2/a4)
let im3_high_dbc = 20*log10(a8/a6)
let im3_dbc = max(im3_low_dbc, im3_high_dbc)
print tone_ma im3_low_dbc im3_high_dbc im3_dbc
.endc
.end
