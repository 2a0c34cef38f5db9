v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bus bench: the channel in its frame with the detector model (iph, rd, cd to vdet = 0.5 V) and the column bus (cbus). The bus starts at
1.8 V, above the dark level at every corner, as a channel before might leave it. pch pulls it to vss (pch_end_v, read as pch opens) and, after a gap,
sel connects the follower. settle_ns runs from the 50 % point of sel's rising edge until the bus stays within 1 mV of final_v, its level
10 ns before sel falls; drift_mv is how far the bus moved in the microsecond before that. It is printed in the dark (the highest level)
and at 2.5 iph (the integ sweep's top, the lowest level).} -20 -360 0 0 0.3 0.3 {}
C {bdi_channel.sym} 600 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 500 -380 0 0 {name=l2 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 500 -360 0 0 {name=l3 sig_type=std_logic lab=vrst}
C {devices/lab_pin.sym} 500 -340 0 0 {name=l4 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 500 -320 0 0 {name=l5 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l6 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l7 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 500 -260 0 0 {name=l8 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l9 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l10 sig_type=std_logic lab=pch}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l11 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l12 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l13 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l14 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l20 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 500 0 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l22 sig_type=std_logic lab=bus}
C {devices/lab_pin.sym} 700 -380 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -360 0 1 {name=l24 sig_type=std_logic lab=GND}
C {frame.sym} 1200 -200 0 0 {name=x2}
C {devices/lab_pin.sym} 1280 -260 0 1 {name=l25 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1280 -240 0 1 {name=l26 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1280 -220 0 1 {name=l27 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l28 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 1280 -180 0 1 {name=l29 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1280 -160 0 1 {name=l30 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 1280 -140 0 1 {name=l31 sig_type=std_logic lab=pch}
C {devices/vsource.sym} 0 500 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 470 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 530 0 1 {name=l33 sig_type=std_logic lab=GND}
C {devices/isource.sym} 160 500 0 0 {name=Ibias value=0.25u}
C {devices/lab_pin.sym} 160 470 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 530 0 1 {name=l35 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} 320 500 0 0 {name=Vdet value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 320 470 0 1 {name=l36 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 320 530 0 1 {name=l37 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 480 500 0 0 {name=Vref value=\{0.5-vbias\} savecurrent=false}
C {devices/lab_pin.sym} 480 470 0 1 {name=l38 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 480 530 0 1 {name=l39 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 640 500 0 0 {name=Vrst value=2.8 savecurrent=false}
C {devices/lab_pin.sym} 640 470 0 1 {name=l40 sig_type=std_logic lab=vrst}
C {devices/lab_pin.sym} 640 530 0 1 {name=l41 sig_type=std_logic lab=GND}
C {devices/isource.sym} 800 500 0 0 {name=Iph value=\{kph*iph\}}
C {devices/lab_pin.sym} 800 470 0 1 {name=l42 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 800 530 0 1 {name=l43 sig_type=std_logic lab=vdet}
C {devices/res.sym} 0 700 0 0 {name=Rd value=\{rd\} m=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l44 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 730 0 1 {name=l45 sig_type=std_logic lab=vdet}
C {devices/capa.sym} 160 700 0 0 {name=Cd value=\{cd\} m=1}
C {devices/lab_pin.sym} 160 670 0 1 {name=l46 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 160 730 0 1 {name=l47 sig_type=std_logic lab=vdet}
C {devices/capa.sym} 320 700 0 0 {name=Cbus value=\{cbus\} m=1}
C {devices/lab_pin.sym} 320 670 0 1 {name=l48 sig_type=std_logic lab=bus}
C {devices/lab_pin.sym} 320 730 0 1 {name=l49 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 1900 -300 0 0 {name=CONTROL only_toplevel=false value="
.option itl1=500 itl6=500
.param kph=0
.csparam vhalf=\{vdd/2\}
.ic v(bus)=1.8
.control
let kph = 0
let pass = 0
while pass lt 2
  alterparam kph = $&kph
  reset
  tran 5n 19u

  * read the bus as pch opens
  meas tran t_pch when v(pch) = vhalf fall = 1
  meas tran pch_end_v find v(bus) at = $&t_pch

  * take the final level 10 ns before sel falls, and its drift over the microsecond before
  meas tran t_sel when v(sel) = vhalf rise = 1
  meas tran t_off when v(sel) = vhalf fall = 1
  let t_final = t_off - 10n
  let t_early = t_final - 1u
  meas tran final_v find v(bus) at = $&t_final
  meas tran early_v find v(bus) at = $&t_early
  let drift_mv = (final_v - early_v) * 1e3

  * The deviation is zero at t_final, so after its last 1 mV crossing the bus
  * stays inside the band up to there.
  let bus_dev = abs(v(bus) - final_v)
  meas tran t_in when bus_dev = 1m cross = last from = $&t_sel to = $&t_final
  let settle_ns = (t_in - t_sel) * 1e9
  print settle_ns final_v pch_end_v drift_mv
  let kph = 2.5
  let pass = pass + 1
end
.endc
"}
