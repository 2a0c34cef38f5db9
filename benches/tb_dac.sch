v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac bench: every code's net output current, out_a minus out_b, with both outputs held at 0.3 V
(the folding nodes' level). Reference 7.0 nA drawn from iref (4 units of 1.75 nA). Code bits d0..d4 and their
complements are sources set to vdd or 0 at each code, and i_code<c> is code c's net current in nA.
lsb_na is the end-point LSB, (I(31) - I(0)) / 31, and fs_na = I(31) - I(0);
dnl and inl are in LSB; msb_step_lsb is the 15 to 16 step; gm_over_id of the units from a 1 % step of iref.} -20 -260 0 0 0.3 0.3 {}
C {trim_dac.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l2 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l3 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l4 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l5 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 520 0 0 0 {name=l6 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 520 20 0 0 {name=l7 sig_type=std_logic lab=d0b}
C {devices/lab_pin.sym} 520 40 0 0 {name=l8 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 520 60 0 0 {name=l9 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 520 80 0 0 {name=l10 sig_type=std_logic lab=d3b}
C {devices/lab_pin.sym} 520 100 0 0 {name=l11 sig_type=std_logic lab=d4b}
C {devices/lab_pin.sym} 680 -100 0 1 {name=l12 sig_type=std_logic lab=outa}
C {devices/lab_pin.sym} 680 -80 0 1 {name=l13 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l14 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 680 -40 0 1 {name=l15 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l16 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 680 0 0 1 {name=l17 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 680 20 0 1 {name=l18 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 680 40 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 60 0 1 {name=l20 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 250 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 220 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 280 0 0 {name=l22 lab=GND}
C {devices/isource.sym} 120 250 0 0 {name=Iref value=7.0n}
C {devices/lab_pin.sym} 120 220 0 0 {name=l23 sig_type=std_logic lab=iref}
C {devices/gnd.sym} 120 280 0 0 {name=l24 lab=GND}
C {devices/vsource.sym} 240 250 0 0 {name=Vouta value=0.3 savecurrent=false}
C {devices/lab_pin.sym} 240 220 0 0 {name=l25 sig_type=std_logic lab=outa}
C {devices/gnd.sym} 240 280 0 0 {name=l26 lab=GND}
C {devices/vsource.sym} 360 250 0 0 {name=Voutb value=0.3 savecurrent=false}
C {devices/lab_pin.sym} 360 220 0 0 {name=l27 sig_type=std_logic lab=outb}
C {devices/gnd.sym} 360 280 0 0 {name=l28 lab=GND}
C {devices/vsource.sym} 480 250 0 0 {name=Vd0 value=0 savecurrent=false}
C {devices/lab_pin.sym} 480 220 0 0 {name=l29 sig_type=std_logic lab=d0}
C {devices/gnd.sym} 480 280 0 0 {name=l30 lab=GND}
C {devices/vsource.sym} 600 250 0 0 {name=Vd1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 600 220 0 0 {name=l31 sig_type=std_logic lab=d1}
C {devices/gnd.sym} 600 280 0 0 {name=l32 lab=GND}
C {devices/vsource.sym} 720 250 0 0 {name=Vd2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 720 220 0 0 {name=l33 sig_type=std_logic lab=d2}
C {devices/gnd.sym} 720 280 0 0 {name=l34 lab=GND}
C {devices/vsource.sym} 840 250 0 0 {name=Vd3 value=0 savecurrent=false}
C {devices/lab_pin.sym} 840 220 0 0 {name=l35 sig_type=std_logic lab=d3}
C {devices/gnd.sym} 840 280 0 0 {name=l36 lab=GND}
C {devices/vsource.sym} 960 250 0 0 {name=Vd4 value=0 savecurrent=false}
C {devices/lab_pin.sym} 960 220 0 0 {name=l37 sig_type=std_logic lab=d4}
C {devices/gnd.sym} 960 280 0 0 {name=l38 lab=GND}
C {devices/vsource.sym} 1080 250 0 0 {name=Vd0b value=0 savecurrent=false}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l39 sig_type=std_logic lab=d0b}
C {devices/gnd.sym} 1080 280 0 0 {name=l40 lab=GND}
C {devices/vsource.sym} 1200 250 0 0 {name=Vd1b value=0 savecurrent=false}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l41 sig_type=std_logic lab=d1b}
C {devices/gnd.sym} 1200 280 0 0 {name=l42 lab=GND}
C {devices/vsource.sym} 1320 250 0 0 {name=Vd2b value=0 savecurrent=false}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l43 sig_type=std_logic lab=d2b}
C {devices/gnd.sym} 1320 280 0 0 {name=l44 lab=GND}
C {devices/vsource.sym} 1440 250 0 0 {name=Vd3b value=0 savecurrent=false}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l45 sig_type=std_logic lab=d3b}
C {devices/gnd.sym} 1440 280 0 0 {name=l46 lab=GND}
C {devices/vsource.sym} 1560 250 0 0 {name=Vd4b value=0 savecurrent=false}
C {devices/lab_pin.sym} 1560 220 0 0 {name=l47 sig_type=std_logic lab=d4b}
C {devices/gnd.sym} 1560 280 0 0 {name=l48 lab=GND}
C {devices/code_shown.sym} 900 -60 0 0 {name=CONTROL only_toplevel=false value="
.control
* net current at every code, out_a minus out_b, in nA
op
let vsup = v(vdd)
set vs = "$&vsup"
setplot const
let inet = vector(32) * 0
let code = 0
while code < 32
  let hi = $vs * (floor(code / 1) - 2 * floor(code / 2))
  let lo = $vs - hi
  alter Vd0 dc = $&hi
  alter Vd0b dc = $&lo
  let hi = $vs * (floor(code / 2) - 2 * floor(code / 4))
  let lo = $vs - hi
  alter Vd1 dc = $&hi
  alter Vd1b dc = $&lo
  let hi = $vs * (floor(code / 4) - 2 * floor(code / 8))
  let lo = $vs - hi
  alter Vd2 dc = $&hi
  alter Vd2b dc = $&lo
  let hi = $vs * (floor(code / 8) - 2 * floor(code / 16))
  let lo = $vs - hi
  alter Vd3 dc = $&hi
  alter Vd3b dc = $&lo
  let hi = $vs * (floor(code / 16) - 2 * floor(code / 32))
  let lo = $vs - hi
  alter Vd4 dc = $&hi
  alter Vd4b dc = $&lo
  op
  let now = (i(Vouta) - i(Voutb)) * 1e9
  echo i_code$&code = $&now
  set now_na = "$&now"
  setplot const
  let inet[code] = $now_na
  let code = code + 1
end

* steps, DNL and INL against the end-point line
let fs_na = inet[31] - inet[0]
let lsb_na = fs_na / 31
let step = inet[1,31] - inet[0,30]
let dnl = step / lsb_na - 1
let dnl_min = vecmin(dnl)
let dnl_max = vecmax(dnl)
let idx = vector(32)
let inl = (inet - inet[0]) / lsb_na - idx
let inl_max = vecmax(abs(inl))
let msb_step_lsb = step[15] / lsb_na
print fs_na
print lsb_na
print dnl_min
print dnl_max
print inl_max
print msb_step_lsb

* gm/Id of the units, from a 1 % step of the reference current
alter Iref dc = 7.0n
op
let vref0 = v(iref)
set vgate = "$&vref0"
alter Iref dc = 7.07n
op
let gm_over_id = 0.01 / ($vgate - v(iref))
print gm_over_id
.endc
"}
