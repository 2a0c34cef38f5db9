v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {injection transistor bench: m_inj with its source on in at vdet + 25 mV (0.525 V) and its drain on int at 1.6 V.
The gate is swept, and og_v is the gate level where the drain carries 162.5 nA (iph and the 62.5 nA that
the bias drives through rd), the level the OTA's output must hold. gm_over_id at that current.} -20 -300 0 0 0.3 0.3 {}
C {m_inj.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l1 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l2 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 680 0 0 1 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 680 20 0 1 {name=l4 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 400 0 0 {name=Vog value="1.2" savecurrent=false}
C {devices/lab_pin.sym} 0 370 0 0 {name=l5 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 0 430 0 0 {name=l6 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 80 400 0 0 {name=Vint value="1.6" savecurrent=false}
C {devices/lab_pin.sym} 80 370 0 0 {name=l7 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 80 430 0 0 {name=l8 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 160 400 0 0 {name=Vin value="0.525" savecurrent=false}
C {devices/lab_pin.sym} 160 370 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 160 430 0 0 {name=l10 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 900 -60 0 0 {name=CONTROL only_toplevel=false value="
.control
dc Vog 0.6 2.2 0.001
let idrain = -i(Vint)
let gmid = deriv(idrain) / idrain
meas dc og_v find v(og) when idrain=162.5n
meas dc gm_over_id find gmid when idrain=162.5n
meas dc og_dark_v find v(og) when idrain=62.5n
let og_span_mv = (og_v - og_dark_v) * 1000
print og_v
print gm_over_id
print og_span_mv
.endc
"}
