v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_inpair offset bench: a servo sets inn so that the two drain currents are equal;
offset_mv = V(inn) - V(inp) in mV. Tail 0.6 uA from vdd, inp at 0.5 V, drains at 0.3 V.
Models, temperature, seed and the cell's netlist come from signoff; vdd is its parameter.} -20 -220 0 0 0.3 0.3 {}
T {servo: V(inn) = 0.5 + 0.2*tanh(k*(i(Vmeas_b) - i(Vmeas_a) - 1n*V(idel))), k = 5e10 /A;
more current in B (a PMOS) raises inn and cuts it: negative feedback.
slope 1e10 V/A, loop gain ~ 7e4: residual under 1 uV for offsets to 50 mV.
Vdel sets a current difference: at +-3 nA the offset moves by -+3 nA / gm (gm of one side)} -20 420 0 0 0.25 0.25 {}
N 520 -30 460 -30 {
lab=inp}
N 520 -10 460 -10 {
lab=inn}
N 680 -30 740 -30 {
lab=dp}
N 680 -10 740 -10 {
lab=dn}
N 680 10 740 10 {
lab=cs}
N 680 30 700 30 {
lab=GND}
N 700 30 700 60 {
lab=GND}
N 520 280 520 340 {
lab=da}
N 680 280 680 340 {
lab=db}
C {ota_inpair.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 460 -10 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l3 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 740 -10 0 1 {name=l4 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 740 10 0 1 {name=l5 sig_type=std_logic lab=cs}
C {devices/gnd.sym} 700 60 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 0 250 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 220 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 280 0 0 {name=l8 lab=GND}
C {devices/isource.sym} 120 250 0 0 {name=Itail value=0.6u}
C {devices/lab_pin.sym} 120 220 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 280 0 0 {name=l10 sig_type=std_logic lab=cs}
C {devices/vsource.sym} 240 250 0 0 {name=Vinp value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 240 220 0 0 {name=l11 sig_type=std_logic lab=inp}
C {devices/gnd.sym} 240 280 0 0 {name=l12 lab=GND}
C {devices/bsource.sym} 360 250 0 0 {name=Binn VAR=V FUNC="'0.5 + 0.2*tanh(5e10*(i(Vmeas_b) - i(Vmeas_a) - 1n*V(idel)))'" m=1}
C {devices/lab_pin.sym} 360 220 0 0 {name=l13 sig_type=std_logic lab=inn}
C {devices/gnd.sym} 360 280 0 0 {name=l14 lab=GND}
C {devices/ammeter.sym} 520 250 0 0 {name=Vmeas_a savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} 520 220 0 0 {name=l15 sig_type=std_logic lab=dp}
C {devices/vsource.sym} 520 370 0 0 {name=Vda value=0.3 savecurrent=false}
C {devices/gnd.sym} 520 400 0 0 {name=l16 lab=GND}
C {devices/lab_pin.sym} 520 310 0 1 {name=l19 sig_type=std_logic lab=da}
C {devices/ammeter.sym} 680 250 0 0 {name=Vmeas_b savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} 680 220 0 0 {name=l17 sig_type=std_logic lab=dn}
C {devices/vsource.sym} 680 370 0 0 {name=Vdb value=0.3 savecurrent=false}
C {devices/gnd.sym} 680 400 0 0 {name=l18 lab=GND}
C {devices/lab_pin.sym} 680 310 0 1 {name=l20 sig_type=std_logic lab=db}
C {devices/vsource.sym} 800 250 0 0 {name=Vdel value=0 savecurrent=false}
C {devices/lab_pin.sym} 800 220 0 0 {name=l21 sig_type=std_logic lab=idel}
C {devices/gnd.sym} 800 280 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} 900 -60 0 0 {name=CONTROL only_toplevel=false value="
.control
* offset at equal currents
op
let offset_mv = (v(inn) - v(inp)) * 1e3
let ida_na = i(Vmeas_a) * 1e9
let idb_na = i(Vmeas_b) * 1e9
print offset_mv
print ida_na
print idb_na

* gm of one side: B minus A held at +3 nA, then at -3 nA
alter Vdel dc=3
op
let vhi = v(inn)
set vinn_hi = "$&vhi"
alter Vdel dc=-3
op
let gm_us = 6e-3 / (v(inn) - $vinn_hi)
let gm_over_id = gm_us / 0.3
print gm_us
print gm_over_id
.endc
"}
