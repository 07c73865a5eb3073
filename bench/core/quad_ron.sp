* mixer_quad on-resistance of one switch pair, GP at VDD, GN at 0, Q and OUT at VCMQ
.include ../../build/xschem/mixer_quad.spice

vdd vdd 0 {vdd}
vgp gp 0 {vdd}
vgn gn 0 0
* +-5 mV across each on switch around VCMQ = 2/9 VDD
vqp qp 0 {2/9*vdd + 0.005}
vqn qn 0 {2/9*vdd - 0.005}
voutp outp 0 {2/9*vdd}
voutn outn 0 {2/9*vdd}

xdut qp qn gp gn outp outn 0 mixer_quad

.control
set num_threads=1
op
* current into each OUT source from its on switch
let ron_ohm = 0.01 / (i(voutp) - i(voutn))
print ron_ohm
.endc
.end
