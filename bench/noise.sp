* dumtanh input-referred noise at 1 MHz, quad static, at trim codes 0, 32 and 63;
* then the quad's transfers at the LO's harmonics for the running quad's estimate
.include ../spice/dumtanh.spice
.param code=32

* supply
vdd vdd 0 {vdd}

* LO held static: LOP high, LON low
vlop lop_s 0 {vdd}
vlon lon_s 0 0
rlop lop_s lop 50
rlon lon_s lon 50

* differential drive vd around VCM; source and load resistors are noiseless here
vd d 0 dc 0 ac 1
ecm cm 0 vcm 0 1
einp inp_s cm d 0 0.5
einn inn_s cm d 0 -0.5
rinp inp_s inp 50 noisy=0
rinn inn_s inn 50 noisy=0

* trim code from the register file
vt5 t5 0 {vdd*floor(code/32)}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

xdut inp inn vcm lop lon outp outn trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 dumtanh

* next driver stage
rload outp outn 100 noisy=0
clp outp 0 0.25p
cln outn 0 0.25p

* differential current into Q, off but for the quad's transfer
iqp 0 xdut.qp dc 0 ac 0
iqn xdut.qn 0 dc 0 ac 0

.control
set num_threads=1
set sqrnoise = 0
foreach c 0 32 63
  alterparam code=$c
  reset
  noise v(outp,outn) vd lin 1 1e6 1e6 1
  setplot noise1
  print all > noise_devices$c
  let gain = onoise_spectrum / inoise_spectrum
  let nv = inoise_spectrum * 1e9
  echo "$&nv $&gain" > noise_code$c
  destroy all
end

* For the estimate of the running quad, at code 32 with the quad static (f_LO 2.4 GHz).
* The switches' noise at 2 f_LO, where Q's capacitance lets it reach the load, and the load's impedance there
alterparam code=32
reset
noise v(outp,outn) vd lin 1 4.8e9 4.8e9 1
setplot noise1
print all > noise_devices_switch
let load = 1 / mag(1 / @rload[resistance] + j(pi * frequency * @clp[capacitance]))
let ratio = load / @rload[resistance]
let flo2 = real(frequency)
echo "$&flo2 $&ratio" > noise_switch
destroy all

* Current into the load from a current into Q, at 2n f_LO for n = 1 .. 7 against 1 MHz
alter @vd[acmag] = 0
alter @iqp[acmag] = 0.5
alter @iqn[acmag] = 0.5
ac lin 1 1e6 1e6
let base = mag(v(outp,outn) * (1 / @rload[resistance] + j(pi * frequency * @clp[capacitance])))
set base = $&base
ac lin 7 4.8e9 33.6e9
let transfer = mag(v(outp,outn) * (1 / @rload[resistance] + j(pi * frequency * @clp[capacitance]))) / $base
wrdata quad_transfer transfer
rusage all
.endc
.end
