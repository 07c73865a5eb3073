* dumtanh channel as the model bench drives it: supply, trim code, 50 ohm sources, 100 ohm load
* the including deck defines the LO sources lop_s, lon_s and the input sources inp_s, inn_s
vdd vdd 0 {vdd}
rlop lop_s lop 50
rlon lon_s lon 50
einp inp_c 0 vcm 0 1
einn inn_c 0 vcm 0 1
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
