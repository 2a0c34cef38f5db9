v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold bench: two frames back to back, with the photocurrent stepping from kfirst to klast x iph as sel rises in the first slot.
Each frame's end is read 10 ns before th falls, and the held value 10 ns before reset closes. memory_mv is hold minus int at the
end of the second frame's integration, and first_mv the same in the first frame. kick_mv is the second frame's held value less
hold at the read, carried on to th's 50 % point along int's slope over the 100 ns before the read. The first pass runs 1 iph,
then the dark (the high level), and sets k_top, the multiple of iph that takes int 1.55 V below the dark level; the second runs
the dark, then k_top (the low level). step_v is the first frame's held value less int at the second one's end. history_mv is the
held dark level after a frame at 1 iph less the held dark level of a first frame.} -20 -360 0 0 0.3 0.3 {}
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
C {devices/res.sym} 800 500 0 0 {name=Rd value=\{rd\} m=1}
C {devices/lab_pin.sym} 800 470 0 1 {name=l42 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 800 530 0 1 {name=l43 sig_type=std_logic lab=vdet}
C {devices/capa.sym} 0 700 0 0 {name=Cd value=\{cd\} m=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l44 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 730 0 1 {name=l45 sig_type=std_logic lab=vdet}
C {devices/capa.sym} 160 700 0 0 {name=Cbus value=\{cbus\} m=1}
C {devices/lab_pin.sym} 160 670 0 1 {name=l46 sig_type=std_logic lab=bus}
C {devices/lab_pin.sym} 160 730 0 1 {name=l47 sig_type=std_logic lab=GND}
C {devices/bsource.sym} 320 700 0 0 {name=Bph VAR=I FUNC="\{iph\}*(\{kfirst\}+(\{klast\}-\{kfirst\})*min(max(v(slots),0),1))" m=1}
C {devices/lab_pin.sym} 320 670 0 1 {name=l48 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 730 0 1 {name=l49 sig_type=std_logic lab=vdet}
C {devices/vccs.sym} 480 700 0 0 {name=Gslots value=1u}
C {devices/lab_pin.sym} 480 670 0 1 {name=l50 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 480 730 0 1 {name=l51 sig_type=std_logic lab=slots}
C {devices/lab_pin.sym} 440 680 0 0 {name=l52 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 440 720 0 0 {name=l53 sig_type=std_logic lab=GND}
C {devices/capa.sym} 640 700 0 0 {name=Cslots value=1p m=1}
C {devices/lab_pin.sym} 640 670 0 1 {name=l54 sig_type=std_logic lab=slots}
C {devices/lab_pin.sym} 640 730 0 1 {name=l55 sig_type=std_logic lab=GND}
C {devices/res.sym} 800 700 0 0 {name=Rslots value=1T m=1}
C {devices/lab_pin.sym} 800 670 0 1 {name=l56 sig_type=std_logic lab=slots}
C {devices/lab_pin.sym} 800 730 0 1 {name=l57 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 1900 -300 0 0 {name=CONTROL only_toplevel=false value="
.option itl1=500 itl6=500
.param kfirst=1 klast=0
.csparam vhalf=\{vdd/2\}
.control
let target = 1.55
let pass = 0
let kfirst = 1
let klast = 0
setplot new
set sweep = $curplot
let held_dark = vector(2)
let k_top = 0
set runs = ( )

* run 1 iph then the dark, then the dark then k_top
while pass lt 2
  alterparam kfirst = $&kfirst
  alterparam klast = $&klast
  reset
  tran 5n 31.2u
  set runs = ( $runs $curplot )
  let first_multiple = kfirst
  let iph_multiple = klast

  * ends of integration and reset closing, each frame
  meas tran t_end1 when v(th) = vhalf fall = 1
  meas tran t_end2 when v(th) = vhalf fall = 2
  meas tran t_close1 when v(rst) = vhalf rise = 1
  meas tran t_close2 when v(rst) = vhalf rise = 2
  let t_read1 = t_end1 - 10n
  let t_read2 = t_end2 - 10n
  let t_held1 = t_close1 - 10n
  let t_held2 = t_close2 - 10n

  * levels at each frame's end
  meas tran int1 find v(x1.int) at = $&t_read1
  meas tran hold1 find v(x1.hold) at = $&t_read1
  meas tran held1 find v(x1.hold) at = $&t_held1
  meas tran int2 find v(x1.int) at = $&t_read2
  meas tran hold2 find v(x1.hold) at = $&t_read2
  meas tran held2 find v(x1.hold) at = $&t_held2
  let t_early2 = t_read2 - 100n
  meas tran int_early2 find v(x1.int) at = $&t_early2
  let int_first_v = int1
  let int_v = int2
  let held_v = held2
  let step_v = held1 - int2
  let first_mv = (hold1 - int1) * 1e3
  let memory_mv = (hold2 - int2) * 1e3

  * Extend the tracked level from the read to th's 50 % point along int's last
  * 100 ns, so that the kick leaves out 10 ns of the ramp.
  let ramp = (int2 - int_early2) / 10
  let kick_mv = (held2 - hold2 - ramp) * 1e3

  * take k_top from 1 iph and the dark, and stop when int does not fall at 1 iph
  if pass eq 0
    let \{$sweep\}.held_dark[0] = held2
    let probe = int2 - int1
    if probe gt 0
      let \{$sweep\}.k_top = target / probe
    else
      echo hold: int does not fall from the dark level at 1 iph, no figures
      let pass = 2
    end
  end
  if pass eq 1
    let \{$sweep\}.held_dark[1] = held1
  end
  let pass = pass + 1
  let kfirst = 0
  let klast = \{$sweep\}.k_top
end

* print every frame once k_top is known
setplot $sweep
if k_top gt 0
  let history_mv = (held_dark[0] - held_dark[1]) * 1e3
  print k_top history_mv
  foreach run $runs
    setplot $run
    print first_multiple iph_multiple int_first_v int_v held_v step_v first_mv memory_mv kick_mv
  end
end
.endc
"}
