v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias bench: the OTA's bias cells as the ota schematic joins them, with ammeters. ibias = 0.25 uA into the sink reference.
tref_ua: m_tref, pulling the ota_tail reference stack (pcas, q). tail_ua: the tail at cs = 1.1 V. ncas_ua: bias_feed's A into
the bias_ncas stack. fbias_ua: bias_feed's B into m_fbias. iref_na: bias_ncas' B out of the trim DAC's iref. fsink_ua: m_fsink
at fo = 1.0 V. ref_ua prints each reference branch again (tref, ncas, fbias). *_ratio_pct: each current against the drawn ratio
(m_tref 1.73u/10u to the sink reference's 2 x 4u/8u; tail 14 units to the stack's 1; ncas 1 unit and fbias 2; iref 1 of 7; fsink 10u to 1u).} -20 -360 0 0 0.3 0.3 {}
C {ota_nsink.sym} 600 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l2 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 680 -250 0 1 {name=l3 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 680 -230 0 1 {name=l4 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 680 -210 0 1 {name=l5 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 680 -190 0 1 {name=l6 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 680 -170 0 1 {name=l7 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l8 sig_type=std_logic lab=GND}
C {m_tref.sym} 1200 -200 0 0 {name=x2}
C {devices/lab_pin.sym} 1120 -210 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1280 -210 0 1 {name=l10 sig_type=std_logic lab=mt}
C {devices/lab_pin.sym} 1280 -190 0 1 {name=l11 sig_type=std_logic lab=GND}
C {ota_tail.sym} 600 400 0 0 {name=x3}
C {devices/lab_pin.sym} 680 360 0 1 {name=l12 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 520 360 0 0 {name=l13 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 680 380 0 1 {name=l14 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 680 400 0 1 {name=l15 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 680 420 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 440 0 1 {name=l17 sig_type=std_logic lab=GND}
C {bias_feed.sym} 1200 400 0 0 {name=x4}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l18 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l19 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l20 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l21 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1280 390 0 1 {name=l22 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l23 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 450 0 1 {name=l25 sig_type=std_logic lab=GND}
C {bias_ncas.sym} 600 1000 0 0 {name=x5}
C {devices/lab_pin.sym} 680 970 0 1 {name=l26 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 520 970 0 0 {name=l27 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 680 990 0 1 {name=l28 sig_type=std_logic lab=mi}
C {devices/lab_pin.sym} 680 1010 0 1 {name=l29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 680 1030 0 1 {name=l30 sig_type=std_logic lab=GND}
C {m_fbias.sym} 1200 1000 0 0 {name=x6}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l31 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l32 sig_type=std_logic lab=GND}
C {m_fsink.sym} 600 1600 0 0 {name=x7}
C {devices/lab_pin.sym} 520 1590 0 0 {name=l33 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 680 1590 0 1 {name=l34 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 680 1610 0 1 {name=l35 sig_type=std_logic lab=GND}
C {trim_dac.sym} 1200 1600 0 0 {name=x8}
C {devices/lab_pin.sym} 1120 1500 0 0 {name=l36 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1120 1520 0 0 {name=l37 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1120 1540 0 0 {name=l38 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1120 1560 0 0 {name=l39 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1120 1580 0 0 {name=l40 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1120 1600 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1620 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1640 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1660 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1680 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l46 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 1280 1500 0 1 {name=l47 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1280 1520 0 1 {name=l48 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l49 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1280 1560 0 1 {name=l50 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1280 1580 0 1 {name=l51 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l52 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1280 1620 0 1 {name=l53 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1280 1640 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1660 0 1 {name=l55 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 500 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 470 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 530 0 1 {name=l57 sig_type=std_logic lab=GND}
C {devices/isource.sym} 160 500 0 0 {name=Ibias value=0.25u}
C {devices/lab_pin.sym} 160 470 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 530 0 1 {name=l59 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} 320 500 0 0 {name=Vmtref value=0 savecurrent=false}
C {devices/lab_pin.sym} 320 470 0 1 {name=l60 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 320 530 0 1 {name=l61 sig_type=std_logic lab=mt}
C {devices/vsource.sym} 480 500 0 0 {name=Vmncas value=0 savecurrent=false}
C {devices/lab_pin.sym} 480 470 0 1 {name=l62 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 480 530 0 1 {name=l63 sig_type=std_logic lab=ncas}
C {devices/vsource.sym} 640 500 0 0 {name=Vmfbias value=0 savecurrent=false}
C {devices/lab_pin.sym} 640 470 0 1 {name=l64 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 640 530 0 1 {name=l65 sig_type=std_logic lab=fbias}
C {devices/vsource.sym} 800 500 0 0 {name=Vmiref value=0 savecurrent=false}
C {devices/lab_pin.sym} 800 470 0 1 {name=l66 sig_type=std_logic lab=mi}
C {devices/lab_pin.sym} 800 530 0 1 {name=l67 sig_type=std_logic lab=iref}
C {devices/vsource.sym} 0 700 0 0 {name=Vcs value=1.1 savecurrent=false}
C {devices/lab_pin.sym} 0 670 0 1 {name=l68 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 0 730 0 1 {name=l69 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 160 700 0 0 {name=Vfo value=1.0 savecurrent=false}
C {devices/lab_pin.sym} 160 670 0 1 {name=l70 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 160 730 0 1 {name=l71 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 320 700 0 0 {name=Vhi value=1.5 savecurrent=false}
C {devices/lab_pin.sym} 320 670 0 1 {name=l72 sig_type=std_logic lab=vhi}
C {devices/lab_pin.sym} 320 730 0 1 {name=l73 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 480 700 0 0 {name=Vout value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 480 670 0 1 {name=l74 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 480 730 0 1 {name=l75 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 1900 -300 0 0 {name=CONTROL only_toplevel=false value="
.option itl1=500 itl6=500
.control
op
let tref_ua = 1e6 * i(Vmtref)
let tail_ua = 1e6 * i(Vcs)
let ncas_ua = 1e6 * i(Vmncas)
let fbias_ua = 1e6 * i(Vmfbias)
let iref_na = -1e9 * i(Vmiref)
let fsink_ua = -1e6 * i(Vfo)
print tref_ua tail_ua ncas_ua fbias_ua iref_na fsink_ua
* each reference branch again under one name, whose every value the row holds
let ref_ua = tref_ua
print ref_ua
let ref_ua = ncas_ua
print ref_ua
let ref_ua = fbias_ua
print ref_ua
* ratio errors against the drawn ratios
let tref_ratio_pct = 100 * (tref_ua / (0.25 * 1.73 / 10) - 1)
let tail_ratio_pct = 100 * (tail_ua / (14 * tref_ua) - 1)
let ncas_ratio_pct = 100 * (ncas_ua / tref_ua - 1)
let fbias_ratio_pct = 100 * (fbias_ua / (2 * tref_ua) - 1)
let iref_ratio_pct = 100 * (iref_na * 1e-3 / (ncas_ua / 6) - 1)
let fsink_ratio_pct = 100 * (fsink_ua / (10 * fbias_ua) - 1)
print tref_ratio_pct tail_ratio_pct ncas_ratio_pct fbias_ratio_pct iref_ratio_pct fsink_ratio_pct
.endc
"}
