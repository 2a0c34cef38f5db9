v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inject bench: the channel in its frame with the detector model (iph, rd, cd to vdet = 0.5 V). Vinj (0 V) lies between in and the
detector, so its current is m_inj's source current. The injected charge is its integral from rst's falling edge to th's (50 %
points), dark (kph = 0) and lit (kph = 1), and efficiency is the difference over iph times that window. With reset closed, g_in is
the loop's conductance at in at 0.1 Hz, and tau is in's response to int at 1 kHz over j 2 pi f, so that in moves by tau times
int's slope while int falls. Plain direct injection has a bench of its own (tb_plain.sch).} -20 -360 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 480 700 0 0 {name=Vinj value=0 savecurrent=false}
C {devices/lab_pin.sym} 480 670 0 1 {name=l50 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 730 0 1 {name=l51 sig_type=std_logic lab=det}
C {devices/code_shown.sym} 1900 -300 0 0 {name=CONTROL only_toplevel=false value="
.option itl1=500 itl6=500
.param kph=0
.csparam vhalf=\{vdd/2\}
.csparam iph_a=\{iph\}
.csparam rd_ohm=\{rd\}
.csparam cd_f=\{cd\}
.csparam theta_s=\{theta\}
.control
* run to 1 us past th's falling edge
let tstop = theta_s + 3u
let kph = 0
let pass = 0
while pass lt 2
  alterparam kph = $&kph
  reset

  * charge over the integration window
  tran 5n $&tstop
  meas tran t_start when v(rst) = vhalf fall = 1
  meas tran t_end when v(th) = vhalf fall = 1
  meas tran q_window integ i(vinj) from = $&t_start to = $&t_end
  let bias = v(vdet) - v(in)
  meas tran bias_mean avg bias from = $&t_start to = $&t_end
  meas tran int_first find v(x1.int) at = $&t_start
  meas tran int_last find v(x1.int) at = $&t_end
  let i_reset = i(vinj)[0]
  if pass eq 0
    set run0 = $curplot
  else
    set run1 = $curplot
  end

  * conductance at in near dc, reset closed
  alter vinj acmag = 1
  ac lin 1 0.1 0.1
  let conductance = -real(i(vinj) / v(in))
  if pass eq 0
    set gin0 = $curplot
  else
    set gin1 = $curplot
  end
  alter vinj acmag = 0

  * in against int at 1 kHz, where the OTA integrates: in moves by tau times int's slope
  alter vrst acmag = 1
  ac lin 1 1k 1k
  let tau = imag(v(in) / v(x1.int)) / (2 * pi * 1k)
  if pass eq 0
    set ramp0 = $curplot
  else
    set ramp1 = $curplot
  end

  let kph = 1
  let pass = pass + 1
end

* efficiency over the window, and with reset closed
let window = \{$run1\}.t_end - \{$run1\}.t_start
let efficiency = (\{$run1\}.q_window - \{$run0\}.q_window) / (iph_a * window)
let op_efficiency = (\{$run1\}.i_reset - \{$run0\}.i_reset) / iph_a
let window_us = window * 1e6
let bias_dark_mv = \{$run0\}.bias_mean * 1e3
let bias_lit_mv = \{$run1\}.bias_mean * 1e3
let int_start_dark_v = \{$run0\}.int_first
let int_start_lit_v = \{$run1\}.int_first
let int_end_dark_v = \{$run0\}.int_last
let int_end_lit_v = \{$run1\}.int_last
let g_in_dark_ms = \{$gin0\}.conductance * 1e3
let g_in_lit_ms = \{$gin1\}.conductance * 1e3
let tau_dark_ns = \{$ramp0\}.tau * 1e9
let tau_lit_ns = \{$ramp1\}.tau * 1e9
let iph_na = iph_a * 1e9
let rd_kohm = rd_ohm * 1e-3
let cd_pf = cd_f * 1e12
print efficiency
print op_efficiency window_us bias_dark_mv bias_lit_mv
print int_start_dark_v int_start_lit_v int_end_dark_v int_end_lit_v
print g_in_dark_ms g_in_lit_ms tau_dark_ns tau_lit_ns iph_na rd_kohm cd_pf
.endc
"}
