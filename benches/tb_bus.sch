v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bus bench: the channel in its frame with the detector model (iph, rd, cd to vdet = 0.5 V) and the column bus (cbus). The bus starts at
1.8 V, above the dark level at every corner, as a channel before might leave it. pch pulls it to vss (pch_end_v, read as pch opens) and, after a gap,
sel connects the follower. settle_ns runs from the 50 % point of sel's rising edge until the bus stays within 1 mV of final_v, its level
10 ns before sel falls; drift_mv is how far the bus moved in the microsecond before that. It is printed in the dark (the highest level),
at 1 iph and at k_top (the lowest level), the multiple of iph that takes int 1.55 V below its dark level, from int 10 ns
before th falls in the first two.} -20 -360 0 0 0.3 0.3 {}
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
  tran 5n 19u
  set runs = ( $runs $curplot )
  let iph_multiple = kph

  * read the bus as pch opens
  meas tran t_pch when v(pch) = vhalf fall = 1
  meas tran bus_pch find v(bus) at = $&t_pch
  let pch_end_v = bus_pch

  * take the final level 10 ns before sel falls, and its drift over the microsecond before
  meas tran t_sel when v(sel) = vhalf rise = 1
  meas tran t_off when v(sel) = vhalf fall = 1
  let t_final = t_off - 10n
  let t_early = t_final - 1u
  meas tran bus_final find v(bus) at = $&t_final
  meas tran bus_early find v(bus) at = $&t_early
  let final_v = bus_final
  let drift_mv = (bus_final - bus_early) * 1e3

  * The deviation is zero at t_final, so after its last 1 mV crossing the bus
  * stays inside the band up to there.
  let bus_dev = abs(v(bus) - bus_final)
  meas tran t_in when bus_dev = 1m cross = last from = $&t_sel to = $&t_final
  let settle_ns = (t_in - t_sel) * 1e9

  * take k_top from int 10 ns before th falls, and stop when int does not fall at 1 iph
  meas tran t_th when v(th) = vhalf fall = 1
  let t_read = t_th - 10n
  meas tran int_read_v find v(x1.int) at = $&t_read
  if pass lt 2
    let \{$sweep\}.int_read[pass] = int_read_v
  end
  if pass eq 1
    let probe = \{$sweep\}.int_read[0] - int_read_v
    if probe gt 0
      let \{$sweep\}.k_top = target / probe
    else
      echo bus: int does not fall from the dark level at 1 iph, no figures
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
    print iph_multiple settle_ns final_v pch_end_v drift_mv
  end
end
.endc
"}
