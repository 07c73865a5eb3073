* lowpass_filter alone: DC gain and -3 dB corner, from 50 ohm into the doublet's gates
.include ../../build/xschem/lowpass_filter.spice

vdd vdd 0 {vdd}
* VCMF and the two OTA currents as the bias gives them at tt
vcm vcmf 0 0.99
ib1 vdd ib1 18.5u
ib2 vdd ib2 18.5u

* differential source around VCMF, 50 ohm each side
vsp sp vcmf dc 0 ac 0.5
vsn sn vcmf dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn vcmf ib1 ib2 vdd 0 lowpass_filter
* doublet gates and the wire to them
clp outp 0 0.3p
cln outn 0 0.3p

.control
set num_threads=1
save outp outn
op
let cm_v = (v(outp) + v(outn)) / 2
ac dec 100 1k 1g
let h = v(outp) - v(outn)
let hdb = db(h)
meas ac gdc find hdb at=1k
let level = gdc - 3.0103
meas ac f3 when hdb = level
let gain_dc_db = gdc
let f0_mhz = f3 / 1e6
let out_cm_v = op1.cm_v
print gain_dc_db f0_mhz out_cm_v
rusage all
quit
.endc
.end
