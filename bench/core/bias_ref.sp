* bias alone: its currents into copies of the diodes they feed, after a 1 us supply ramp
.include ../../build/xschem/bias.spice

vdd vdd_s 0 pwl(0 0 1u {vdd})
vmeas vdd_s vdd 0

xbias vcmf vcmq ibf1 ibf2 ibgm ibcm ibdac vdd 0 bias

* the diodes at the far ends: OTA MB0, doublet M0, load_cmfb M0, DAC M0
vf1 ibf1 df1 0
vf2 ibf2 df2 0
vgm ibgm dgm 0
vcm ibcm dcm 0
vdac ibdac ddac 0
xdf1 df1 df1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=60 nf=8 ad=2.175 as=2.175 pd=16.66 ps=16.66 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 mult=1 m=1
xdf2 df2 df2 0 0 sky130_fd_pr__nfet_01v8 L=4 W=60 nf=8 ad=2.175 as=2.175 pd=16.66 ps=16.66 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0 mult=1 m=1
xdgm dgm dgm 0 0 sky130_fd_pr__nfet_01v8 L=4 W=64 nf=8 ad=2.32 as=2.32 pd=17.66 ps=17.66 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
xdcm dcm dcm 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xddac ddac ddac 0 0 sky130_fd_pr__nfet_01v8 L=4 W=64 nf=8 ad=2.32 as=2.32 pd=17.66 ps=17.66 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 mult=1 m=1
* reference gates
cvcmf vcmf 0 2p
cvcmq vcmq 0 2p

.options reltol=1e-4 method=gear
.tran 10n 20u 0 10n
.save v(vcmf) v(vcmq) i(vf1) i(vf2) i(vgm) i(vcm) i(vdac) i(vmeas)

.control
set num_threads=1
run
meas tran ibgm avg i(vgm) from=18u to=20u
meas tran ibf1 avg i(vf1) from=18u to=20u
meas tran ibf2 avg i(vf2) from=18u to=20u
meas tran ibcm avg i(vcm) from=18u to=20u
meas tran ibdac avg i(vdac) from=18u to=20u
meas tran vq avg v(vcmq) from=18u to=20u
meas tran vf avg v(vcmf) from=18u to=20u
meas tran isup avg i(vmeas) from=18u to=20u
let ibgm_ua = ibgm * 1e6
let ibf1_ua = ibf1 * 1e6
let ibf2_ua = ibf2 * 1e6
let ibcm_ua = ibcm * 1e6
let ibdac_ua = ibdac * 1e6
let vcmq_v = vq
let vcmf_v = vf
let supply_ua = isup * 1e6
print ibgm_ua ibf1_ua ibf2_ua ibcm_ua ibdac_ua vcmq_v vcmf_v supply_ua
rusage all
quit
.endc
.end
