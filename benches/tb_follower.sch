v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower bench: m_fol with m_fsink at 1 uA, its gate from a second m_fsink as the diode fed by 1 uA.
The hold node is swept over the hold range, 0.88 V (1.5 V under the dark level) to the dark level 2.38 V.
sink_knee_pct: the sink current at 0.88 V against its channel-length line over the upper half of the sweep.
gain_ratio: the follower's gain at 0.88 V over its gain at 2.38 V.} -20 -300 0 0 0.3 0.3 {}
C {m_fol.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l1 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 0 0 1 {name=l3 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 680 20 0 1 {name=l4 sig_type=std_logic lab=GND}
C {m_fsink.sym} 600 120 0 0 {name=x2}
C {devices/lab_pin.sym} 520 110 0 0 {name=l5 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 680 110 0 1 {name=l6 sig_type=std_logic lab=fs}
C {devices/lab_pin.sym} 680 130 0 1 {name=l7 sig_type=std_logic lab=GND}
C {m_fsink.sym} 600 240 0 0 {name=x3}
C {devices/lab_pin.sym} 520 230 0 0 {name=l8 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 680 230 0 1 {name=l9 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 680 250 0 1 {name=l10 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 400 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 0 370 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 430 0 0 {name=l12 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 80 400 0 0 {name=Vhold value="2.38" savecurrent=false}
C {devices/lab_pin.sym} 80 370 0 0 {name=l13 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 80 430 0 0 {name=l14 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 160 400 0 0 {name=Vs value="0" savecurrent=false}
C {devices/lab_pin.sym} 160 370 0 0 {name=l15 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 160 430 0 0 {name=l16 sig_type=std_logic lab=fs}
C {devices/isource.sym} 240 400 0 0 {name=Iref value="1u"}
C {devices/lab_pin.sym} 240 370 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 430 0 0 {name=l18 sig_type=std_logic lab=fbias}
C {devices/code_shown.sym} 1000 -60 0 0 {name=CONTROL only_toplevel=false value="
.control
dc Vhold 0.88 2.38 0.005
let last = length(v(fo)) - 1
let half = last / 2
let isink = i(Vs)
let gain = deriv(v(fo))
let out_lo_v = v(fo)[0]
let out_hi_v = v(fo)[last]
let sink_change_pct = 100 * (isink[0] / isink[last] - 1)
* channel-length line of the sink over the upper half
let slope = (isink[last] - isink[half]) / (v(fo)[last] - v(fo)[half])
let sink_knee_pct = 100 * (isink[0] / (isink[last] - slope * (out_hi_v - out_lo_v)) - 1)
let gain_lo = gain[1]
let gain_hi = gain[last - 1]
let gain_ratio = gain_lo / gain_hi
let line = out_lo_v + (out_hi_v - out_lo_v) * (v(hold) - v(hold)[0]) / (v(hold)[last] - v(hold)[0])
let nonlinearity_pct = 100 * vecmax(abs(v(fo) - line)) / (out_hi_v - out_lo_v)
print out_lo_v
print out_hi_v
print sink_change_pct
print sink_knee_pct
print gain_lo
print gain_hi
print gain_ratio
print nonlinearity_pct
.endc
"}
