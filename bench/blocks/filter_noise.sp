filter_noise: lowpass_filter input-referred noise at 1 MHz, ss 1.62 V 125 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/xschem/lowpass_filter.spice
.temp 125
.param vdd=1.62 vcm=0.95
VDD VDD 0 {vdd}
VSS VSS 0 0
VCM VCMF 0 {vcm}
Ib1 VDD IB1 20u
Ib2 VDD IB2 20u
* differential input is Vsp (INN side held at VCMF through its 50 ohm)
Vsp SP VCMF dc 0 ac 1
Rsp SP INP 50
Rsn VCMF INN 50
CLp OUTP 0 0.3p
CLn OUTN 0 0.3p
xdut INP INN OUTP OUTN VCMF IB1 IB2 VDD VSS lowpass_filter
.control
set num_threads=1
noise v(OUTP,OUTN) Vsp dec 20 100k 100meg
setplot noise1
* dec 20 from 100k: index 20 is 1 MHz, index 40 is 10 MHz
let f1 = frequency[20] / 1e6
let nv = inoise_spectrum[20] * 1e9
let nv10 = inoise_spectrum[40] * 1e9
echo "f_check_mhz = $&f1"
echo "input_noise_1mhz_nv = $&nv"
echo "input_noise_10mhz_nv = $&nv10"
.endc
.end
