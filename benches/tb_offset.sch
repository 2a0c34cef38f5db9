v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA offset bench: the OTA at the code 16 trim setting, its output held at 1.2 V (M_inj's gate level) by a level-shifting follower
from out to inn. offset_mv = V(inn) - V(inp) at vref = 0.525 V. Code 16 adds half an LSB, about +0.25 mV, to the offset.} -20 -360 0 0 0.3 0.3 {}
C {ota.sym} 600 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 500 -260 0 0 {name=l4 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l5 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l6 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l7 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l13 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l15 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -260 0 1 {name=l17 sig_type=std_logic lab=GND}
C {m_fsink.sym} 1200 -200 0 0 {name=x2}
C {devices/lab_pin.sym} 1120 -210 0 0 {name=l18 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l19 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 1280 -190 0 1 {name=l20 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 500 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 470 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 530 0 1 {name=l22 sig_type=std_logic lab=GND}
C {devices/isource.sym} 160 500 0 0 {name=Ibias value=0.25u}
C {devices/lab_pin.sym} 160 470 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 530 0 1 {name=l24 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} 320 500 0 0 {name=Vref value=0.525 savecurrent=false}
C {devices/lab_pin.sym} 320 470 0 1 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 530 0 1 {name=l26 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 480 500 0 0 {name=Vfo value=1.0 savecurrent=false}
C {devices/lab_pin.sym} 480 470 0 1 {name=l27 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 480 530 0 1 {name=l28 sig_type=std_logic lab=GND}
C {devices/vcvs.sym} 640 500 0 0 {name=Eout value=1}
C {devices/lab_pin.sym} 640 470 0 1 {name=l29 sig_type=std_logic lab=et}
C {devices/lab_pin.sym} 640 530 0 1 {name=l30 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 600 480 0 0 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 520 0 0 {name=l32 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 800 500 0 0 {name=Vsh value=0.675 savecurrent=false}
C {devices/lab_pin.sym} 800 470 0 1 {name=l33 sig_type=std_logic lab=et}
C {devices/lab_pin.sym} 800 530 0 1 {name=l34 sig_type=std_logic lab=inn}
C {devices/code_shown.sym} 1900 -300 0 0 {name=CONTROL only_toplevel=false value="
.option itl1=500 itl6=500
.control
op
let offset_mv = 1000 * (v(inn) - v(inp))
print offset_mv
.endc
"}
