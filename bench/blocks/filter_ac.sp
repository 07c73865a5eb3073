filter_ac: lowpass_filter .ac at tt, 1.8 V, 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lowpass_filter.spice
.temp 27
.param vdd=1.8 vcm=0.95
VDD VDD 0 {vdd}
VSS VSS 0 0
VCM VCMF 0 {vcm}
Ib1 VDD IB1 20u
Ib2 VDD IB2 20u
* differential source, 50 ohm each side, around VCMF
Vsp SP VCMF dc 0 ac 0.5
Vsn SN VCMF dc 0 ac -0.5
Rsp SP INP 50
Rsn SN INN 50
* doublet gates
CLp OUTP 0 0.3p
CLn OUTN 0 0.3p
xdut INP INN OUTP OUTN VCMF IB1 IB2 VDD VSS lowpass_filter
.control
set num_threads=1
save OUTP OUTN
op
let vcm_out = (v(OUTP) + v(OUTN)) / 2
ac dec 100 1k 1g
let h = v(OUTP) - v(OUTN)
let hdb = db(h)
let ph = 180 / PI * cph(h)
meas ac gdc find hdb at=1k
meas ac g1m find hdb at=1meg
let lvl = gdc - 3.0103
meas ac f3 when hdb = lvl
meas ac f90 when ph = -90
meas ac g90 find hdb at=f90
let q = 10 ^ ((g90 - gdc) / 20)
echo "gain_dc_db = $&gdc"
echo "gain_1mhz_db = $&g1m"
let f0m = f3 / 1e6
let fnm = f90 / 1e6
echo "f0_mhz = $&f0m"
echo "fn_mhz = $&fnm"
echo "q = $&q"
echo "out_cm_v = $&op1.vcm_out"
.endc
.end
