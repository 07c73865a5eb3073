ota_op: ota in closed loop (inverting, unity gain, 1.2 kOhm), operating point, tt 1.8 V 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/ota.spice
.temp 27
.param vdd=1.8 vcm=0.95 vd=0
VDD VDD 0 {vdd}
VSS VSS 0 0
VCM VCM 0 {vcm}
Ib VDD IBN 20u
* input around VCMREF, 50 ohm each side; vd is the differential DC input
Vsp SP VCM {vd/2}
Vsn SN VCM {-vd/2}
Rsp SP A 50
Rsn SN B 50
R1p A INN 1.2k
R1n B INP 1.2k
R2p INN OUTP 1.2k
R2n INP OUTN 1.2k
CLp OUTP 0 0.3p
CLn OUTN 0 0.3p
* CMO tied to CMC as the filter does
xdut INP INN OUTP OUTN VCM CM CM IBN VDD VSS ota
.control
set num_threads=1
save OUTP OUTN INP INN VCM i(VDD) @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xms1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xms1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xms2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xms2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmsc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmsc1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmsc2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmsc2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xme1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xme1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xme2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xme2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xmet.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmet.msky130_fd_pr__nfet_01v8[vdsat]
op
let idd = -i(VDD) * 1000
let cmerr = ((v(OUTP) + v(OUTN)) / 2 - v(VCM)) * 1000
let icm = (v(INP) + v(INN)) / 2
let mg_mp1 = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let mg_mp2 = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let mg_mc1 = abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg_mc2 = abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg_mn1 = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let mg_mn2 = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
let mg_ms1 = abs(@m.xdut.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xms1.msky130_fd_pr__nfet_01v8[vdsat])
let mg_ms2 = abs(@m.xdut.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xms2.msky130_fd_pr__nfet_01v8[vdsat])
let mg_msc1 = abs(@m.xdut.xmsc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmsc1.msky130_fd_pr__nfet_01v8[vdsat])
let mg_msc2 = abs(@m.xdut.xmsc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmsc2.msky130_fd_pr__nfet_01v8[vdsat])
let mg_mt = abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let mg_m1 = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg_m2 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg_me1 = abs(@m.xdut.xme1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xme1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg_me2 = abs(@m.xdut.xme2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xme2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg_met = abs(@m.xdut.xmet.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmet.msky130_fd_pr__nfet_01v8[vdsat])
let mgmin = min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(mg_mp1, mg_mp2), mg_mc1), mg_mc2), mg_mn1), mg_mn2), mg_ms1), mg_ms2), mg_msc1), mg_msc2), mg_mt), mg_m1), mg_m2), mg_me1), mg_me2), mg_met)
echo "supply_ma = $&idd"
echo "out_cm_err_mv = $&cmerr"
echo "in_cm_v = $&icm"
let gmi = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1000
echo "gm_in_ms = $&gmi"
echo "min_sat_margin_v_idle = $&mgmin"
echo "margin_top_v = $&mg_mp1"
echo "margin_pcas_v = $&mg_mc1"
echo "margin_ncas_v = $&mg_mn1"
echo "margin_sink_v = $&mg_ms1"
echo "margin_tail_v = $&mg_mt"
* full swing: 400 mV differential DC in, each output 200 mV off VCMREF
alter Vsp dc = 0.215
alter Vsn dc = -0.215
op
let mg_mp1 = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let mg_mp2 = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_01v8[vdsat])
let mg_mc1 = abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg_mc2 = abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg_mn1 = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
let mg_mn2 = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmn2.msky130_fd_pr__nfet_01v8[vdsat])
let mg_ms1 = abs(@m.xdut.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xms1.msky130_fd_pr__nfet_01v8[vdsat])
let mg_ms2 = abs(@m.xdut.xms2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xms2.msky130_fd_pr__nfet_01v8[vdsat])
let mg_msc1 = abs(@m.xdut.xmsc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmsc1.msky130_fd_pr__nfet_01v8[vdsat])
let mg_msc2 = abs(@m.xdut.xmsc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmsc2.msky130_fd_pr__nfet_01v8[vdsat])
let mg_mt = abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let mg_m1 = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg_m2 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg_me1 = abs(@m.xdut.xme1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xme1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg_me2 = abs(@m.xdut.xme2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xme2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg_met = abs(@m.xdut.xmet.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmet.msky130_fd_pr__nfet_01v8[vdsat])
let mgmin = min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(mg_mp1, mg_mp2), mg_mc1), mg_mc2), mg_mn1), mg_mn2), mg_ms1), mg_ms2), mg_msc1), mg_msc2), mg_mt), mg_m1), mg_m2), mg_me1), mg_me2), mg_met)
let vop = v(OUTP)
let von = v(OUTN)
echo "outp_swing_v = $&vop"
echo "outn_swing_v = $&von"
echo "min_sat_margin_v_swing = $&mgmin"
echo "margin_top_v_swing = $&mg_mp1 $&mg_mp2"
echo "margin_pcas_v_swing = $&mg_mc1 $&mg_mc2"
echo "margin_ncas_v_swing = $&mg_mn1 $&mg_mn2"
echo "margin_sink_v_swing = $&mg_ms1 $&mg_ms2"
.endc
.end
