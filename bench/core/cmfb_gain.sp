* load_cmfb alone: VCTRL against QCM around VCMQ, with the doublet loads' gates on VCTRL
.include ../../build/xschem/load_cmfb.spice

vdd vdd 0 {vdd}
* IBCM and VCMQ as the bias gives them at tt
ibn vdd ibn 20.9u
vcmq vcmq 0 0.4
vqcm qcm 0 dc 0.4 ac 1

xdut qcm vcmq vctrl ibn vdd 0 load_cmfb
* gates of the doublet's loads ML1 and ML2 (2 x 8000/4 um)
xml1 0 vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8000 nf=400 ad=1160 as=1160 pd=8232 ps=8232 nrd=3.6e-05 nrs=3.6e-05 sa=0 sb=0 sd=0 mult=2 m=2

.control
set num_threads=1
op
let vctrl_v = v(vctrl)
ac dec 50 1k 1g
let gain = db(v(vctrl))
meas ac gdc find gain at=1k
let level = gdc - 3.0103
meas ac fp when gain = level
let gain_db = gdc
let pole_mhz = fp / 1e6
print gain_db pole_mhz op1.vctrl_v
rusage all
quit
.endc
.end
