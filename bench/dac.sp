* dumtanh offset DAC step and range, static channel with the quad held
.include ../spice/dumtanh.spice
.param code=32 vin=0

* supply
vdd vdd 0 {vdd}

* LO held static: LOP high, LON low
vlop lop_s 0 {vdd}
vlon lon_s 0 0
rlop lop_s lop 50
rlon lon_s lon 50

* differential DC drive around VCM through 50 ohm
ecm cm 0 vcm 0 1
vinp inp_s cm dc {vin/2}
vinn inn_s cm dc {-vin/2}
rinp inp_s inp 50
rinn inn_s inn 50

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
rload outp outn 100
clp outp 0 0.25p
cln outn 0 0.25p

.control
set num_threads=1
alterparam code=32
foreach level -0.01 0.01
  alterparam vin=$level
  reset
  op
  let vout = v(outp) - v(outn)
  echo "gain $level $&vout" >> dac_points.txt
  destroy all
end
alterparam vin=0
foreach c 0 32 63
  alterparam code=$c
  reset
  op
  let vout = v(outp) - v(outn)
  echo "code $c $&vout" >> dac_points.txt
  destroy all
end
rusage all
.endc
.end
