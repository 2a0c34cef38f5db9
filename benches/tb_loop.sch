v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {injection loop bench: the OTA driving m_inj's gate and c_comp (2.5 pF), m_inj's source on in with the detector model
(iph, rd, cd to vdet = 0.5 V), its drain on int. Loop gain by Tian's probe at m_inj's gate (Vz in series, Iz into og), at iph = 0,
0.25, 0.5, 0.75, 1, 1.25, 1.5 and 2 iph and at 2.65 iph, above the integ sweep's top (int 1.55 V under its dark level) at every corner and
crossing. pm_deg, gain_db (at 10 Hz) and fc_hz are printed for each pass. Transient: iph steps from 0 to 2.65 iph at 5 us (step_overshoot_pct: og beyond its settled value, over the step);
then int falls to 0.45 V at 35 us (a saturated pixel, og rails) and is reset to 2.8 V at 45.1 us (recover_us: until in is back
within 1 mV).} -20 -360 0 0 0.3 0.3 {}
C {ota.sym} 600 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l2 sig_type=std_logic lab=in}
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
C {m_inj.sym} 1200 -200 0 0 {name=x2}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l18 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 1280 -220 0 1 {name=l19 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l20 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l21 sig_type=std_logic lab=GND}
C {c_comp.sym} 600 400 0 0 {name=x3}
C {devices/lab_pin.sym} 680 390 0 1 {name=l22 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 680 410 0 1 {name=l23 sig_type=std_logic lab=GND}
C {m_fsink.sym} 1200 400 0 0 {name=x5}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l24 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l25 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l26 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 500 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 470 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 530 0 1 {name=l28 sig_type=std_logic lab=GND}
C {devices/isource.sym} 160 500 0 0 {name=Ibias value=0.25u}
C {devices/lab_pin.sym} 160 470 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 530 0 1 {name=l30 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} 320 500 0 0 {name=Vdet value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 320 470 0 1 {name=l31 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 320 530 0 1 {name=l32 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 480 500 0 0 {name=Vref value=\{0.5-vbias\} savecurrent=false}
C {devices/lab_pin.sym} 480 470 0 1 {name=l33 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 480 530 0 1 {name=l34 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 640 500 0 0 {name=Vint value="pwl(0 1.6 35u 1.6 36u 0.45 45u 0.45 45.1u 2.8)" savecurrent=false}
C {devices/lab_pin.sym} 640 470 0 1 {name=l35 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 640 530 0 1 {name=l36 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 800 500 0 0 {name=Vfo value=1.0 savecurrent=false}
C {devices/lab_pin.sym} 800 470 0 1 {name=l37 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 800 530 0 1 {name=l38 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 700 0 0 {name=Vz value="dc 0 ac 0" savecurrent=false}
C {devices/lab_pin.sym} 0 670 0 1 {name=l39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 730 0 1 {name=l40 sig_type=std_logic lab=og}
C {devices/isource.sym} 160 700 0 0 {name=Iz value="dc 0 ac 0"}
C {devices/lab_pin.sym} 160 670 0 1 {name=l41 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 160 730 0 1 {name=l42 sig_type=std_logic lab=og}
C {devices/isource.sym} 320 700 0 0 {name=Iph value=\{kph*iph\}}
C {devices/lab_pin.sym} 320 670 0 1 {name=l43 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 730 0 1 {name=l44 sig_type=std_logic lab=vdet}
C {devices/isource.sym} 480 700 0 0 {name=Istep value="pwl(0 0 5u 0 5.01u \{2.65*iph\})"}
C {devices/lab_pin.sym} 480 670 0 1 {name=l45 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 730 0 1 {name=l46 sig_type=std_logic lab=vdet}
C {devices/res.sym} 640 700 0 0 {name=Rd value=\{rd\} m=1}
C {devices/lab_pin.sym} 640 670 0 1 {name=l47 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 640 730 0 1 {name=l48 sig_type=std_logic lab=vdet}
C {devices/capa.sym} 800 700 0 0 {name=Cd value=\{cd\} m=1}
C {devices/lab_pin.sym} 800 670 0 1 {name=l49 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 800 730 0 1 {name=l50 sig_type=std_logic lab=vdet}
C {devices/code_shown.sym} 1900 -300 0 0 {name=CONTROL only_toplevel=false value="
.option itl1=500 itl6=500
.param kph=0
.csparam kmax=2.65
.control
foreach level 0 0.25 0.5 0.75 1 1.25 1.5 2 $&kmax
  alterparam kph = $level
  reset
  op
  alter Vz acmag = 1
  alter Iz acmag = 0
  ac dec 40 1 1g
  set vinj = $curplot
  alter Vz acmag = 0
  alter Iz acmag = 1
  ac dec 40 1 1g
  let tv = -\{$vinj\}.v(out) / \{$vinj\}.v(og)
  let ti = -i(Vz) / (1 + i(Vz))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fc_hz when tdb = 0
  meas ac phase_c find tph when tdb = 0
  meas ac gain_db find tdb at = 10
  let pm_deg = 180 + phase_c
  print pm_deg gain_db fc_hz
  destroy $vinj
end
alterparam kph = 0
reset
tran 10n 60u
meas tran og_dark avg v(og) from=4u to=5u
meas tran og_lit avg v(og) from=28u to=30u
meas tran og_peak max v(og) from=5u to=30u
let step_overshoot_pct = 100 * (og_peak - og_lit) / (og_lit - og_dark)
meas tran in_lit avg v(in) from=33u to=34u
meas tran og_rail max v(og) from=36u to=45u
let in_dev = abs(v(in) - in_lit)
meas tran t_back when in_dev = 1m cross = last
let recover_us = (t_back - 45.1u) * 1e6
print step_overshoot_pct og_rail recover_us
.endc
"}
