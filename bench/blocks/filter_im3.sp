filter_im3: lowpass_filter alone, two tones 4 and 6 MHz, 200 mV peak differential each, tt 1.8 V 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/lowpass_filter.spice
.temp 27
.param vdd=1.8 vcm=0.95 a=0.1
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear maxord=2
VDD VDD 0 {vdd}
VSS VSS 0 0
VCM VCMF 0 {vcm}
Ib1 VDD IB1 20u
Ib2 VDD IB2 20u
* each side carries half of each 200 mV peak differential tone
Vp1 SP M1 sin(0 {a} 4meg)
Vp2 M1 VCMF sin(0 {a} 6meg)
Vn1 SN M2 sin(0 {-a} 4meg)
Vn2 M2 VCMF sin(0 {-a} 6meg)
Rsp SP INP 50
Rsn SN INN 50
CLp OUTP 0 0.3p
CLn OUTN 0 0.3p
xdut INP INN OUTP OUTN VCMF IB1 IB2 VDD VSS lowpass_filter
.control
set num_threads=1
save OUTP OUTN
tran 0.025n 1.5u 0 0.025n
linearize v(OUTP) v(OUTN)
let vd = v(OUTP) - v(OUTN)
let w = time ge 500n
let n = mean(w)
let c = 2 * PI * time
let a4 = sqrt(mean(w * vd * cos(c * 4e6))^2 + mean(w * vd * sin(c * 4e6))^2) * 2 / n
let a6 = sqrt(mean(w * vd * cos(c * 6e6))^2 + mean(w * vd * sin(c * 6e6))^2) * 2 / n
let a2 = sqrt(mean(w * vd * cos(c * 2e6))^2 + mean(w * vd * sin(c * 2e6))^2) * 2 / n
let a8 = sqrt(mean(w * vd * cos(c * 8e6))^2 + mean(w * vd * sin(c * 8e6))^2) * 2 / n
let im3lo = db(a2 / a4)
let im3hi = db(a8 / a6)
let im3 = max(im3lo, im3hi)
let vpk = a4 * 1000
echo "tone_4mhz_mv = $&vpk"
echo "im3_2mhz_dbc = $&im3lo"
echo "im3_8mhz_dbc = $&im3hi"
echo "filter_im3_dbc = $&im3"
.endc
.end
