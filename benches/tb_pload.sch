v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_pload bench: the cascoded load at its operating point in the OTA.
The folding branch's 0.2 uA drawn out of pd (A, the diode side), cascode gate pcas 1.0 V under vdd, out held at 1.4 V.
ratio_b_pct = 100 (I_B / I_ref - 1); rout_b_gohm from an ac run at 1 Hz;
gm_over_id of the mirror units from a 1 % step of I_ref.} -20 -240 0 0 0.3 0.3 {}
C {ota_pload.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l1 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l2 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 680 -40 0 1 {name=l3 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l4 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 0 0 1 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 680 20 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 40 0 1 {name=l7 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 250 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 220 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 280 0 0 {name=l9 lab=GND}
C {devices/isource.sym} 120 250 0 0 {name=Iref value=0.2u}
C {devices/lab_pin.sym} 120 220 0 0 {name=l10 sig_type=std_logic lab=pd}
C {devices/gnd.sym} 120 280 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} 240 250 0 0 {name=Vpcas value=1.0 savecurrent=false}
C {devices/lab_pin.sym} 240 220 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 280 0 0 {name=l13 sig_type=std_logic lab=pcas}
C {devices/vsource.sym} 360 250 0 0 {name=Vout value="dc 1.4 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 360 220 0 0 {name=l14 sig_type=std_logic lab=out}
C {devices/gnd.sym} 360 280 0 0 {name=l15 lab=GND}
C {devices/code_shown.sym} 900 -60 0 0 {name=CONTROL only_toplevel=false value="
.control
op
let ratio_b_pct = 100 * (i(Vout) / 0.2u - 1)
let mid_b_v = v(vdd) - v(pb)
print ratio_b_pct
print mid_b_v
let vg0 = v(pd)
set vgate = "$&vg0"
alter Iref dc = 0.202u
op
let gm_over_id = 0.01 / ($vgate - v(pd))
print gm_over_id
alter Iref dc = 0.2u
ac lin 1 1 1
let rout_b_gohm = -1e-9 / real(i(Vout))
print rout_b_gohm
.endc
"}
