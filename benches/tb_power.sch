v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power bench: the channel in its frame with the detector model (iph, rd, cd to vdet = 0.5 V) and the column bus (cbus), at 3.3 V.
idd_ua is the mean over one phase of the current drawn from Vdd (Ibias hangs from vdd, so its 0.25 uA is in it) plus the current
drawn from Vrst. The phases run between 50 % points of the clocks: integrate (rst falls to th falls), recharge (th falls to pch rises),
select slot (pch rises to th rises) and preset (th rises to the next rst fall). The clock sources' gate charge belongs to the clock
drivers and is not counted. Levels: dark (the highest bus level), 1 iph and k_top (the deepest recharge), the multiple of iph that takes int 1.55 V below
its dark level, from int 10 ns before th falls in the first two. The bus starts at 1.6 V.} -20 -360 0 0 0.3 0.3 {}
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
.csparam cbus_farad=\{cbus\}
.ic v(bus)=1.6
.control
let target = 1.55
let pass = 0
let kph = 0
setplot new
set sweep = $curplot
let int_read = vector(2)
let k_top = 0
set runs = ( )

* run the dark level and 1 iph, then k_top
while pass lt 3
  alterparam kph = $&kph
  reset
  tran 5n 21.5u
  set runs = ( $runs $curplot )
  let iph_multiple = kph
  let cbus_pf = cbus_farad * 1e12

  * phase edges
  meas tran t_int when v(rst) = vhalf fall = 1
  meas tran t_rc when v(th) = vhalf fall = 1
  meas tran t_close when v(rst) = vhalf rise = 1
  meas tran t_slot when v(pch) = vhalf rise = 1
  meas tran t_pre when v(th) = vhalf rise = 1
  meas tran t_next when v(rst) = vhalf fall = 2

  * supply current, Vdd and Vrst
  let isupply = -(vdd#branch + vrst#branch)
  let idd_static_ua = -vdd#branch[0] * 1e6
  let irst_static_ua = -vrst#branch[0] * 1e6

  * Take each mean as the charge over the length, because meas avg drops part
  * of the preset's first time step, where hold starts to charge.
  meas tran q_integrate integ isupply from = $&t_int to = $&t_rc
  meas tran q_recharge integ isupply from = $&t_rc to = $&t_slot
  meas tran q_slot integ isupply from = $&t_slot to = $&t_pre
  meas tran q_preset integ isupply from = $&t_pre to = $&t_next

  * levels for the hand sum
  let t_held = t_pre - 10n
  meas tran vrst_level find v(vrst) at = $&t_rc
  meas tran int_level find v(x1.int) at = $&t_rc
  meas tran hold_level find v(x1.hold) at = $&t_held
  meas tran bus_level find v(bus) at = $&t_pre
  let vrst_v = vrst_level
  let int_th_v = int_level
  let hold_v = hold_level
  let bus_end_v = bus_level
  let t_integrate_us = (t_rc - t_int) * 1e6
  let t_recharge_us = (t_slot - t_rc) * 1e6
  let t_closed_us = (t_slot - t_close) * 1e6
  let t_slot_us = (t_pre - t_slot) * 1e6
  let t_preset_us = (t_next - t_pre) * 1e6
  let idd_integrate_ua = q_integrate / (t_rc - t_int) * 1e6
  let idd_recharge_ua = q_recharge / (t_slot - t_rc) * 1e6
  let idd_slot_ua = q_slot / (t_pre - t_slot) * 1e6
  let idd_preset_ua = q_preset / (t_next - t_pre) * 1e6

  * take k_top from int 10 ns before th falls, and stop when int does not fall at 1 iph
  let t_read = t_rc - 10n
  meas tran int_read_v find v(x1.int) at = $&t_read
  if pass lt 2
    let \{$sweep\}.int_read[pass] = int_read_v
  end
  if pass eq 1
    let probe = \{$sweep\}.int_read[0] - int_read_v
    if probe gt 0
      let \{$sweep\}.k_top = target / probe
    else
      echo power: int does not fall from the dark level at 1 iph, no figures
      let pass = 3
    end
  end
  let pass = pass + 1
  let kph = pass
  if pass eq 2
    let kph = \{$sweep\}.k_top
  end
end

* print every level once k_top is known
setplot $sweep
if k_top gt 0
  print k_top
  foreach run $runs
    setplot $run
    print iph_multiple cbus_pf idd_static_ua irst_static_ua vrst_v int_th_v hold_v bus_end_v
    print t_integrate_us t_recharge_us t_closed_us t_slot_us t_preset_us

    * phase means
    let idd_ua = idd_integrate_ua
    print idd_ua idd_integrate_ua
    let idd_ua = idd_recharge_ua
    print idd_ua idd_recharge_ua
    let idd_ua = idd_slot_ua
    print idd_ua idd_slot_ua
    let idd_ua = idd_preset_ua
    print idd_ua idd_preset_ua
  end
end
.endc
"}
