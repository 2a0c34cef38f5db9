v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA bench: the OTA with its bias from ibias = 0.25 uA, trim code 16, inp at vref = 0.525 V, and out held by a level-shifting
follower to inn through 1 MH (open above a millihertz). gain_db: out over inp at 10 Hz. idd_ua: vdd current with ibias.
cm_low_v, cm_high_v: the last inp levels, from vref outward, with at least 60 dB (two dc sweeps with out 10 mV apart).
out_low_v, out_high_v: the last out levels, from 1.2 V outward, with at least 60 dB (dc sweep of the shift).
margin_*_v: V_DS of the folding sinks' units (dn), the load's units (vdd - pb) and the tail's units (vdd - tm) less V_DSAT of
a replica diode at the unit's size and current. sat_margin_v prints each of the three again.} -20 -360 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 320 500 0 0 {name=Vref value="dc 0.525 ac 1" savecurrent=false}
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
C {devices/lab_pin.sym} 800 530 0 1 {name=l34 sig_type=std_logic lab=es}
C {devices/ind.sym} 0 700 0 0 {name=Lf value=1e6 m=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=l35 sig_type=std_logic lab=es}
C {devices/lab_pin.sym} 0 730 0 1 {name=l36 sig_type=std_logic lab=inn}
C {devices/capa.sym} 160 700 0 0 {name=Cf value=1 m=1}
C {devices/lab_pin.sym} 160 670 0 1 {name=l37 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 160 730 0 1 {name=l38 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=rs model=sg13_hv_nmos w=4u l=8u ng=1 m=1}
C {devices/lab_pin.sym} 620 370 0 1 {name=l39 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 580 400 0 0 {name=l40 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 620 430 0 1 {name=l41 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 620 400 0 1 {name=l42 sig_type=std_logic lab=GND}
C {devices/isource.sym} 320 700 0 0 {name=Irs value=0.125u}
C {devices/lab_pin.sym} 320 670 0 1 {name=l43 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 320 730 0 1 {name=l44 sig_type=std_logic lab=rs}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=rl model=sg13_hv_pmos w=2u l=8u ng=1 m=1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l45 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l47 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l48 sig_type=std_logic lab=vrep}
C {devices/isource.sym} 480 700 0 0 {name=Irl value=0.1u}
C {devices/lab_pin.sym} 480 670 0 1 {name=l49 sig_type=std_logic lab=rl}
C {devices/lab_pin.sym} 480 730 0 1 {name=l50 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=rt model=sg13_hv_pmos w=2u l=4u ng=1 m=1}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l51 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l52 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 620 970 0 1 {name=l53 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l54 sig_type=std_logic lab=vrep}
C {devices/vsource.sym} 640 700 0 0 {name=Vrep value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 640 670 0 1 {name=l55 sig_type=std_logic lab=vrep}
C {devices/lab_pin.sym} 640 730 0 1 {name=l56 sig_type=std_logic lab=GND}
C {devices/isource.sym} 800 700 0 0 {name=Irt value=42n}
C {devices/lab_pin.sym} 800 670 0 1 {name=l57 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 800 730 0 1 {name=l58 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 1900 -300 0 0 {name=CONTROL only_toplevel=false value="
.option itl1=500 itl6=500 vntol=1e-10 reltol=1e-6
.csparam cmstop=\{vdd-0.3\}
.csparam shstop=\{vdd-0.55\}
.control
op
let offset_mv = 1000 * (v(inn) - v(inp))
let idd_ua = -1e6 * i(Vdd)
let out_v = v(out)
print offset_mv idd_ua out_v
let margin_sink_v = v(x1.dn) - @n.xrs.nsg13_hv_nmos[vdss]
let margin_load_v = v(vdd) - v(x1.pb) - @n.xrl.nsg13_hv_pmos[vdss]
let margin_tail_v = v(vdd) - v(x1.tm) - @n.xrt.nsg13_hv_pmos[vdss]
print margin_sink_v margin_load_v margin_tail_v
* each margin again under one name, whose every value the row holds
let sat_margin_v = margin_sink_v
print sat_margin_v
let sat_margin_v = margin_load_v
print sat_margin_v
let sat_margin_v = margin_tail_v
print sat_margin_v
ac dec 10 1 1k

meas ac gain_db find vdb(out) at=10
dc Vref -0.3 $&cmstop 0.005
alter Vsh dc = 0.685
dc Vref -0.3 $&cmstop 0.005
alter Vsh dc = 0.675
let cm = dc2.v(inp)
let gcm = 0.01 / abs(dc2.v(inn) - dc1.v(inn) + 1e-12)
* scan out from vref to the last level that keeps 60 dB
let k = 165
while k gt 0
  if gcm[k-1] lt 1000
    break
  end
  let k = k - 1
end
let cm_low_v = cm[k]
let k = 165
let kmax = length(cm) - 1
while k lt kmax
  if gcm[k+1] lt 1000
    break
  end
  let k = k + 1
end
let cm_high_v = cm[k]
print cm_low_v cm_high_v


dc Vsh -0.45 $&shstop 0.01
let vo = v(out)
let kmax = length(vo) - 1
let gout = vector(kmax + 1)
let k = 0
while k lt kmax
  let gout[k] = abs(vo[k+1] - vo[k]) / abs(v(inn)[k+1] - v(inn)[k] + 1e-12)
  let k = k + 1
end
* gout[k] is the gain between points k and k+1
let k = 112
while k gt 0
  if gout[k-1] lt 1000
    break
  end
  let k = k - 1
end
let out_low_v = vo[k]
let k = 112
while k lt kmax - 1
  if gout[k+1] lt 1000
    break
  end
  let k = k + 1
end
let out_high_v = vo[k+1]
print out_low_v out_high_v
.endc
"}
