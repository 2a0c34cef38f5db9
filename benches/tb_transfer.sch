v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transfer bench: the channel in its frame with the detector model (iph, rd, cd to vdet = 0.5 V) and the column bus (cbus). As in the
integ bench, a dark run and a run at 1 iph set k_top, the multiple of iph that takes int 1.55 V below its dark level, and the sweep takes
eight equal steps of k from 0 (the dark run) to k_top. Each run reads int 10 ns before th falls, and hold and the bus 10 ns before sel
falls, after the bus has settled in the select slot, and integrates i(Vsense) from rst's falling edge to th's. bus_nonlinearity_pct is
the largest distance of a bus level from the line through the end points against that charge, over bus_swing_v. int_nonlinearity_pct
and follower_nonlinearity_pct split it into int against the charge and the bus against hold. For each sweep point from the third on,
span_nonlinearity_pct is the bus's figure over the sweep cut off there, and span_int_v is int at that point.} -20 -360 0 0 0.3 0.3 {}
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
C {devices/lab_pin.sym} 800 470 0 1 {name=l42 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 800 530 0 1 {name=l43 sig_type=std_logic lab=vdet}
C {devices/res.sym} 0 700 0 0 {name=Rd value=\{rd\} m=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l44 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 0 730 0 1 {name=l45 sig_type=std_logic lab=vdet}
C {devices/capa.sym} 160 700 0 0 {name=Cd value=\{cd\} m=1}
C {devices/lab_pin.sym} 160 670 0 1 {name=l46 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 160 730 0 1 {name=l47 sig_type=std_logic lab=vdet}
C {devices/capa.sym} 320 700 0 0 {name=Cbus value=\{cbus\} m=1}
C {devices/lab_pin.sym} 320 670 0 1 {name=l48 sig_type=std_logic lab=bus}
C {devices/lab_pin.sym} 320 730 0 1 {name=l49 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 480 700 0 0 {name=Vsense value=0 savecurrent=false}
C {devices/lab_pin.sym} 480 670 0 1 {name=l50 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 730 0 1 {name=l51 sig_type=std_logic lab=det}
C {devices/code_shown.sym} 1900 -300 0 0 {name=CONTROL only_toplevel=false value="
.option itl1=500 itl6=500
.param kph=0
.csparam vhalf=\{vdd/2\}
.control
let points = 9
let target = 1.55
let pass = 0
let kph = 0
setplot new
set sweep = $curplot
let level = vector(points)
let held = vector(points)
let bus = vector(points)
let charge = vector(points)
let k_top = 0

* run the dark level, 1 iph, then the sweep's other points up to k_top
while pass le points
  alterparam kph = $&kph
  reset
  tran 20n 19u
  meas tran t_rst when v(rst) = vhalf fall = 1
  meas tran t_th when v(th) = vhalf fall = 1
  meas tran t_off when v(sel) = vhalf fall = 1
  let t_read = t_th - 10n
  let t_final = t_off - 10n
  meas tran int_v find v(x1.int) at = $&t_read
  meas tran hold_v find v(x1.hold) at = $&t_final
  meas tran bus_v find v(bus) at = $&t_final
  meas tran q_inj integ i(Vsense) from = $&t_rst to = $&t_th

  * take k_top from the 1 iph run, and stop when int does not fall
  if pass eq 1
    let probe = \{$sweep\}.level[0] - int_v
    if probe gt 0
      let \{$sweep\}.k_top = target / probe
    else
      echo transfer: int does not fall from the dark level at 1 iph, no figures
      let pass = points + 1
    end
  else
    let index = pass - 1
    if pass eq 0
      let index = 0
    end
    let \{$sweep\}.level[index] = int_v
    let \{$sweep\}.held[index] = hold_v
    let \{$sweep\}.bus[index] = bus_v
    let \{$sweep\}.charge[index] = q_inj
  end
  let pass = pass + 1
  let kph = \{$sweep\}.k_top * (pass - 1) / (points - 1)
  if pass eq 1
    let kph = 1
  end
end

* fit end-point lines: the bus and int against the charge, the bus against hold
setplot $sweep
if k_top gt 0
  let last = points - 1
  let bus_swing_v = bus[0] - bus[last]
  let int_swing_v = level[0] - level[last]
  let hold_swing_v = held[0] - held[last]
  let span = (charge - charge[0]) / (charge[last] - charge[0])
  let bus_line = bus[0] - bus_swing_v * span
  let int_line = level[0] - int_swing_v * span
  let hold_line = bus[0] - bus_swing_v * (held[0] - held) / hold_swing_v
  let bus_nonlinearity_pct = 100 * vecmax(abs(bus - bus_line)) / bus_swing_v
  let int_nonlinearity_pct = 100 * vecmax(abs(level - int_line)) / int_swing_v
  let follower_nonlinearity_pct = 100 * vecmax(abs(bus - hold_line)) / bus_swing_v
  let bus_slope_v_pc = bus_swing_v / (1e12 * (charge[last] - charge[0]))
  let follower_gain = bus_swing_v / hold_swing_v
  let int_low_v = level[last]
  let hold_low_v = held[last]
  let bus_low_v = bus[last]
  let bus_high_v = bus[0]
  print k_top bus_swing_v bus_nonlinearity_pct int_nonlinearity_pct follower_nonlinearity_pct
  print bus_slope_v_pc follower_gain int_low_v hold_low_v bus_low_v bus_high_v

  * cut the sweep off at each point from the third on, for the lowest usable int level
  let cut = 2
  while cut lt points
    let worst = 0
    let j = 1
    while j lt cut
      let ideal = bus[0] - (bus[0] - bus[cut]) * (charge[j] - charge[0]) / (charge[cut] - charge[0])
      if abs(bus[j] - ideal) gt worst
        let worst = abs(bus[j] - ideal)
      end
      let j = j + 1
    end
    let span_int_v = level[cut]
    let span_nonlinearity_pct = 100 * worst / (bus[0] - bus[cut])
    print span_int_v span_nonlinearity_pct
    let cut = cut + 1
  end
end
.endc"}
