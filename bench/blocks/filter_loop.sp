filter_loop: loop gains of the biquad (Middlebrook double injection), tt 1.8 V 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/ota.spice
.temp 27
.param vdd=1.8 vcm=0.95
VDD VDD 0 {vdd}
VSS VSS 0 0
VCM VCMF 0 {vcm}
Ib1 VDD IB1 20u
Ib2 VDD IB2 20u
Rsp VCMF INP 50
Rsn VCMF INN 50
CLp OUTPl 0 0.3p
CLn OUTNl 0 0.3p
* bench copy of lowpass_filter, same R and C
XRI1 INP A1N VSS sky130_fd_pr__res_high_po W=2.85 L=8.28 mult=1 m=1
XRI2 INN A1P VSS sky130_fd_pr__res_high_po W=2.85 L=8.28 mult=1 m=1
XRQ1 O1Pl A1N VSS sky130_fd_pr__res_high_po W=2.85 L=5.6 mult=1 m=1
XRQ2 O1Nl A1P VSS sky130_fd_pr__res_high_po W=2.85 L=5.6 mult=1 m=1
XC11 O1Pl A1N sky130_fd_pr__cap_mim_m3_1 W=30 L=25.9 MF=5 m=5
XC12 O1Nl A1P sky130_fd_pr__cap_mim_m3_1 W=30 L=25.9 MF=5 m=5
XRF1 FBN A1N VSS sky130_fd_pr__res_high_po W=2.85 L=9.27 mult=1 m=1
XRF2 FBP A1P VSS sky130_fd_pr__res_high_po W=2.85 L=9.27 mult=1 m=1
XR21 O1Pl A2N VSS sky130_fd_pr__res_high_po W=2.85 L=9.27 mult=1 m=1
XR22 O1Nl A2P VSS sky130_fd_pr__res_high_po W=2.85 L=9.27 mult=1 m=1
XC21 OUTPl A2N sky130_fd_pr__cap_mim_m3_1 W=30 L=25.9 MF=5 m=5
XC22 OUTNl A2P sky130_fd_pr__cap_mim_m3_1 W=30 L=25.9 MF=5 m=5
x1 A1P A1N O1P O1N VCMF CMO1 CMC1 IB1 VDD VSS ota
x2 A2P A2N OUTP OUTN VCMF CM2 CM2 IB2 VDD VSS ota
* break: outer loop (ota2 outputs into the crossed feedback resistors)
Vbpx Jbp FBP dc 0 ac 0 0
Vbpy Jbp OUTPl dc 0 ac 0 0
Ibp 0 Jbp dc 0 ac 0 0
Vbnx Jbn FBN dc 0 ac 0 180
Vbny Jbn OUTNl dc 0 ac 0 180
Ibn 0 Jbn dc 0 ac 0 180
* break: ota1 outputs
V1px J1p O1Pl dc 0 ac 0 0
V1py J1p O1P dc 0 ac 0 0
I1p 0 J1p dc 0 ac 0 0
V1nx J1n O1Nl dc 0 ac 0 180
V1ny J1n O1N dc 0 ac 0 180
I1n 0 J1n dc 0 ac 0 180
* break: ota2 outputs (the outer-loop break sits on the load side)
V2px J2p OUTPl dc 0 ac 0 0
V2py J2p OUTP dc 0 ac 0 0
I2p 0 J2p dc 0 ac 0 0
V2nx J2n OUTNl dc 0 ac 0 180
V2ny J2n OUTN dc 0 ac 0 180
I2n 0 J2n dc 0 ac 0 180
* break: ota1 CM loop, CMO (driver) to CMC (load)
Vcx Jc CMC1 dc 0 ac 0 0
Vcy Jc CMO1 dc 0 ac 0 0
Ic 0 Jc dc 0 ac 0 0

.control
set num_threads=1
save fbp fbn outpl outnl o1pl o1nl o1p o1n outp outn cmc1 cmo1
save i(vbpx) i(vbnx) i(vbpy) i(vbny) i(v1px) i(v1nx) i(v1py) i(v1ny)
save i(v2px) i(v2nx) i(v2py) i(v2ny) i(vcx) i(vcy)
op
* loop outer: voltage then current injection
alter @vbpy[acmag] = 1
alter @vbny[acmag] = 1
ac dec 40 10k 10g
alter @vbpy[acmag] = 0
alter @vbny[acmag] = 0
let vx_outer = v(fbp)-v(fbn)
let vy_outer = v(outpl)-v(outnl)
alter @ibp[acmag] = 1
alter @ibn[acmag] = 1
ac dec 40 10k 10g
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0
let ix = i(vbpx)-i(vbnx)
let iy = i(vbpy)-i(vbny)
let tv = -ac1.vy_outer / ac1.vx_outer
let ti = iy / ix
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / PI * cph(t)
meas ac fc when tdb = 0 fall = last
meas ac phc find tph at = fc
meas ac t0 find tdb at = 10k
let pm = 180 + phc
let fcm = fc / 1e6
echo "pm_outer_deg = $&pm"
echo "fc_outer_mhz = $&fcm"
echo "t0_outer_db = $&t0"
* loop ota1: voltage then current injection
alter @v1py[acmag] = 1
alter @v1ny[acmag] = 1
ac dec 40 10k 10g
alter @v1py[acmag] = 0
alter @v1ny[acmag] = 0
let vx_ota1 = v(o1pl)-v(o1nl)
let vy_ota1 = v(o1p)-v(o1n)
alter @i1p[acmag] = 1
alter @i1n[acmag] = 1
ac dec 40 10k 10g
alter @i1p[acmag] = 0
alter @i1n[acmag] = 0
let ix = i(v1px)-i(v1nx)
let iy = i(v1py)-i(v1ny)
let tv = -ac3.vy_ota1 / ac3.vx_ota1
let ti = iy / ix
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / PI * cph(t)
meas ac fc when tdb = 0 fall = last
meas ac phc find tph at = fc
meas ac t0 find tdb at = 10k
let pm = 180 + phc
let fcm = fc / 1e6
echo "pm_ota1_deg = $&pm"
echo "fc_ota1_mhz = $&fcm"
echo "t0_ota1_db = $&t0"
* loop ota2: voltage then current injection
alter @v2py[acmag] = 1
alter @v2ny[acmag] = 1
ac dec 40 10k 10g
alter @v2py[acmag] = 0
alter @v2ny[acmag] = 0
let vx_ota2 = v(outpl)-v(outnl)
let vy_ota2 = v(outp)-v(outn)
alter @i2p[acmag] = 1
alter @i2n[acmag] = 1
ac dec 40 10k 10g
alter @i2p[acmag] = 0
alter @i2n[acmag] = 0
let ix = i(v2px)-i(v2nx)
let iy = i(v2py)-i(v2ny)
let tv = -ac5.vy_ota2 / ac5.vx_ota2
let ti = iy / ix
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / PI * cph(t)
meas ac fc when tdb = 0 fall = last
meas ac phc find tph at = fc
meas ac t0 find tdb at = 10k
let pm = 180 + phc
let fcm = fc / 1e6
echo "pm_ota2_deg = $&pm"
echo "fc_ota2_mhz = $&fcm"
echo "t0_ota2_db = $&t0"
* loop cm1: voltage then current injection
alter @vcy[acmag] = 1
ac dec 40 10k 10g
alter @vcy[acmag] = 0
let vx_cm1 = v(cmc1)
let vy_cm1 = v(cmo1)
alter @ic[acmag] = 1
ac dec 40 10k 10g
alter @ic[acmag] = 0
let ix = i(vcx)
let iy = i(vcy)
let tv = -ac7.vy_cm1 / ac7.vx_cm1
let ti = iy / ix
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / PI * cph(t)
meas ac fc when tdb = 0 fall = last
meas ac phc find tph at = fc
meas ac t0 find tdb at = 10k
let pm = 180 + phc
let fcm = fc / 1e6
echo "pm_cm1_deg = $&pm"
echo "fc_cm1_mhz = $&fcm"
echo "t0_cm1_db = $&t0"

.endc
.end
