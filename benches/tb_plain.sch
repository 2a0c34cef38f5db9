v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {plain injection bench: m_inj alone on the detector model (iph, rd, cd to vdet = 0.5 V), its drain on int at 1.6 V. The
drain is the same dark and lit, so only the source moves between the two operating points. 1.6 V is the minj bench's
drain, so the dark gate level can be held against that bench's, and it leaves m_inj over 1 V of V_DS, well into saturation.
The dark gate level that sets the bias at vbias, so that rd carries 62.5 nA, is found in two steps. A sweep of Vhold with
the loop open finds it to within the interpolation of a 1 mV step. Bloop (gain loop_gain from vref = vdet - vbias minus in,
limited to 10 mV either way) then closes the loop about that level, so in meets vref. The loop is opened again
(loop_gain = 0) and Vhold keeps the gate at the level found, dark (kph = 0) and lit (kph = 1).} -20 -300 0 0 0.3 0.3 {}
C {m_inj.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l1 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l2 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 680 0 0 1 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 680 20 0 1 {name=l4 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 400 0 0 {name=Vhold value=0 savecurrent=false}
C {devices/lab_pin.sym} 0 370 0 0 {name=l5 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 0 430 0 0 {name=l6 sig_type=std_logic lab=hold}
C {devices/bsource.sym} 160 400 0 0 {name=Bloop VAR=V FUNC="'10m * tanh(loop_gain * (v(vref) - v(in)) / 10m)'" m=1}
C {devices/lab_pin.sym} 160 370 0 1 {name=l7 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 160 430 0 1 {name=l8 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 320 400 0 0 {name=Vref value=\{-vbias\} savecurrent=false}
C {devices/lab_pin.sym} 320 370 0 1 {name=l11 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 320 430 0 1 {name=l12 sig_type=std_logic lab=vdet}
C {devices/vsource.sym} 480 400 0 0 {name=Vint value=1.6 savecurrent=false}
C {devices/lab_pin.sym} 480 370 0 1 {name=l13 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 480 430 0 1 {name=l14 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 640 400 0 0 {name=Vdet value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 640 370 0 1 {name=l15 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 640 430 0 1 {name=l16 sig_type=std_logic lab=GND}
C {devices/isource.sym} 0 600 0 0 {name=Iph value=\{kph*iph\}}
C {devices/lab_pin.sym} 0 570 0 1 {name=l17 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 630 0 1 {name=l18 sig_type=std_logic lab=vdet}
C {devices/res.sym} 160 600 0 0 {name=Rd value=\{rd\} m=1}
C {devices/lab_pin.sym} 160 570 0 1 {name=l19 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 160 630 0 1 {name=l20 sig_type=std_logic lab=vdet}
C {devices/capa.sym} 320 600 0 0 {name=Cd value=\{cd\} m=1}
C {devices/lab_pin.sym} 320 570 0 1 {name=l21 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 630 0 1 {name=l22 sig_type=std_logic lab=vdet}
C {devices/code_shown.sym} 900 -60 0 0 {name=CONTROL only_toplevel=false value="
.param kph=0 loop_gain=0
.csparam iph_a=\{iph\}
.csparam rd_ohm=\{rd\}
.csparam vbias_v=\{vbias\}
.control
* find the gate level that holds the dark bias at vbias, loop open
dc vhold 0.6 2.2 1m
meas dc plain_gate_swept_v find v(og) when v(in) = v(vref)

* close the loop about it; the first iteration stays near the level found, where
* Newton converges, whereas a wide loop range lets it run off to a false point
alterparam loop_gain = 1e3
reset
alter vhold dc = plain_gate_swept_v
op
let gate = v(og)
set loop = $curplot

* hold the gate there with the loop open, dark
alterparam loop_gain = 0
reset
alter vhold dc = \{$loop\}.gate
op
let dark = -i(vint)
let bias_dark = v(vdet) - v(in)
set held = $curplot

* and lit
alterparam kph = 1
reset
alter vhold dc = \{$loop\}.gate
op
let plain_efficiency = (-i(vint) - \{$held\}.dark) / iph_a
let plain_dark_na = \{$held\}.dark * 1e9
let plain_gate_v = v(og)
let plain_bias_dark_mv = \{$held\}.bias_dark * 1e3
let plain_bias_lit_mv = (v(vdet) - v(in)) * 1e3
let iph_na = iph_a * 1e9
let rd_kohm = rd_ohm * 1e-3
let vbias_mv = vbias_v * 1e3
print plain_efficiency plain_dark_na plain_gate_v
print plain_bias_dark_mv plain_bias_lit_mv vbias_mv iph_na rd_kohm
.endc
"}
