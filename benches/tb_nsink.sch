v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_nsink bench: the folding sinks at their operating point in the OTA.
Reference 0.25 uA into nbias, cascode gate ncas at 1.0 V, the pair's 0.3 uA injected into dp and dn,
pd held 1.0 V under vdd and out at 1.4 V. I_B and I_C are the sink currents (cascode current plus injection).
ratio_*_pct = 100 (I / (2 I_ref) - 1); match_pct = 100 (I_B - I_C) / mean; rout_*_gohm from an ac run at 1 Hz;
gm_over_id of the mirror units from a 1 % step of I_ref.} -20 -240 0 0 0.3 0.3 {}
C {ota_nsink.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l2 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l3 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l4 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 680 -10 0 1 {name=l5 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 680 10 0 1 {name=l6 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 30 0 1 {name=l7 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 680 50 0 1 {name=l8 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 250 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 220 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 280 0 0 {name=l10 lab=GND}
C {devices/isource.sym} 120 250 0 0 {name=Iref value=0.25u}
C {devices/lab_pin.sym} 120 220 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 280 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {devices/vsource.sym} 240 250 0 0 {name=Vncas value=1.0 savecurrent=false}
C {devices/lab_pin.sym} 240 220 0 0 {name=l13 sig_type=std_logic lab=ncas}
C {devices/gnd.sym} 240 280 0 0 {name=l14 lab=GND}
C {devices/isource.sym} 360 250 0 0 {name=Iinjb value=0.3u}
C {devices/lab_pin.sym} 360 220 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 280 0 0 {name=l16 sig_type=std_logic lab=dp}
C {devices/isource.sym} 480 250 0 0 {name=Iinjc value=0.3u}
C {devices/lab_pin.sym} 480 220 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 280 0 0 {name=l18 sig_type=std_logic lab=dn}
C {devices/vsource.sym} 600 250 0 0 {name=Vpd value="dc 1.0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 600 220 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 280 0 0 {name=l20 sig_type=std_logic lab=pd}
C {devices/vsource.sym} 720 250 0 0 {name=Vout value="dc 1.4 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 720 220 0 0 {name=l21 sig_type=std_logic lab=out}
C {devices/gnd.sym} 720 280 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} 900 -60 0 0 {name=CONTROL only_toplevel=false value="
.control
op
let i_b = i(Vpd) + 0.3u
let i_c = -i(Vout) + 0.3u
let ratio_b_pct = 100 * (i_b / 0.5u - 1)
let ratio_c_pct = 100 * (i_c / 0.5u - 1)
let match_pct = 200 * (i_b - i_c) / (i_b + i_c)
let mid_b_v = v(dp)
print ratio_b_pct
print ratio_c_pct
print match_pct
print mid_b_v
let vg0 = v(nbias)
set vgate = "$&vg0"
alter Iref dc = 0.2525u
op
let gm_over_id = 0.01 / (v(nbias) - $vgate)
print gm_over_id
alter Iref dc = 0.25u
ac lin 1 1 1
let rout_c_gohm = 1e-9 / real(-i(Vout))
print rout_c_gohm
alter Vout acmag = 0
alter Vpd acmag = 1
ac lin 1 1 1
let rout_b_gohm = 1e-9 / real(-i(Vpd))
print rout_b_gohm
.endc
"}
