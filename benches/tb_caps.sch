v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capacitor bench: c_int, c_hold and c_comp, each top plate driven with 1 V of ac at 100 kHz,
bottom plates on ground. The capacitance is the top plate's current over omega,
so the extracted wiring to ground counts in it.} -20 -300 0 0 0.3 0.3 {}
C {c_int.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 680 -10 0 1 {name=l1 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 680 10 0 1 {name=l2 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 250 0 0 {name=Vint value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 0 220 0 0 {name=l3 sig_type=std_logic lab=int}
C {devices/gnd.sym} 0 280 0 0 {name=g0 lab=GND}
C {c_hold.sym} 600 120 0 0 {name=x2}
C {devices/lab_pin.sym} 680 110 0 1 {name=l4 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 680 130 0 1 {name=l5 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 120 250 0 0 {name=Vhold value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 120 220 0 0 {name=l6 sig_type=std_logic lab=hold}
C {devices/gnd.sym} 120 280 0 0 {name=g1 lab=GND}
C {c_comp.sym} 600 240 0 0 {name=x3}
C {devices/lab_pin.sym} 680 230 0 1 {name=l7 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 680 250 0 1 {name=l8 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 240 250 0 0 {name=Vog value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 240 220 0 0 {name=l9 sig_type=std_logic lab=og}
C {devices/gnd.sym} 240 280 0 0 {name=g2 lab=GND}
C {devices/code_shown.sym} 900 -60 0 0 {name=CONTROL only_toplevel=false value="
.control
ac lin 1 100k 100k
let omega = 2 * pi * 1e5
let c_int_pf = -imag(i(Vint)) / omega * 1e12
let c_hold_pf = -imag(i(Vhold)) / omega * 1e12
let c_comp_pf = -imag(i(Vog)) / omega * 1e12
print c_int_pf
print c_hold_pf
print c_comp_pf
.endc
"}
