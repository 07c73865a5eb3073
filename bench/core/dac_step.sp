* offset_dac alone: its differential output current at codes 0, 31, 32 and 63, drains held near D
.include ../../build/xschem/offset_dac.spice

vdd vdd 0 {vdd}
* IBDAC as the bias gives it at tt
ibn vdd ibn 20u
* D sits near VDD - 0.35 V
vdp dp 0 {vdd - 0.35}
vdn dn 0 {vdd - 0.35}

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
xdut dp dn t0 t1 t2 t3 t4 t5 ibn vdd 0 offset_dac

.control
set num_threads=1
* code 0
op
let i0 = i(vdp) - i(vdn)
let supply = v(vdd)
set high = "$&supply"
* code 63
alter vt0 dc = $high
alter vt1 dc = $high
alter vt2 dc = $high
alter vt3 dc = $high
alter vt4 dc = $high
alter vt5 dc = $high
op
let i63 = i(vdp) - i(vdn)
* code 32
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
op
let i32 = i(vdp) - i(vdn)
* code 31
alter vt0 dc = $high
alter vt1 dc = $high
alter vt2 dc = $high
alter vt3 dc = $high
alter vt4 dc = $high
alter vt5 dc = 0
op
let i31 = i(vdp) - i(vdn)
let step = (op2.i63 - op1.i0) / 63
let step_ua = abs(step) * 1e6
let carry_lsb = (op3.i32 - op4.i31) / step
print step_ua carry_lsb
rusage all
quit
.endc
.end
