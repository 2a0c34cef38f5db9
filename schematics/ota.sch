v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: folded-cascode OTA of the channel, with its tail and bias} -60 -160 0 0 0.5 0.5 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=d0}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=d1}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=d2}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=d3}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=d4}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=d0b}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=d1b}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=d2b}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=d3b}
C {devices/ipin.sym} -200 480 0 0 {name=p13 lab=d4b}
C {devices/opin.sym} -200 520 0 0 {name=p14 lab=out}
C {devices/opin.sym} -200 560 0 0 {name=p15 lab=fbias}
C {devices/iopin.sym} -200 600 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -200 640 0 0 {name=p17 lab=vss}
C {ota_inpair.sym} 200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 120 -10 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l3 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 280 -10 0 1 {name=l4 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 280 10 0 1 {name=l5 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 280 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {ota_nsink.sym} 620 0 0 0 {name=x2}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l8 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 700 -50 0 1 {name=l9 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l11 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 700 10 0 1 {name=l12 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 30 0 1 {name=l13 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 700 50 0 1 {name=l14 sig_type=std_logic lab=vss}
C {ota_pload.sym} 1040 0 0 0 {name=x3}
C {devices/lab_pin.sym} 960 -40 0 0 {name=l15 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 960 -20 0 0 {name=l16 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1120 -40 0 1 {name=l17 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l21 sig_type=std_logic lab=vss}
C {trim_dac.sym} 200 520 0 0 {name=x4}
C {devices/lab_pin.sym} 120 420 0 0 {name=l22 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 440 0 0 {name=l23 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 120 460 0 0 {name=l24 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 480 0 0 {name=l25 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 120 500 0 0 {name=l26 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 120 520 0 0 {name=l27 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 120 540 0 0 {name=l28 sig_type=std_logic lab=d0b}
C {devices/lab_pin.sym} 120 560 0 0 {name=l29 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 120 580 0 0 {name=l30 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 120 600 0 0 {name=l31 sig_type=std_logic lab=d3b}
C {devices/lab_pin.sym} 120 620 0 0 {name=l32 sig_type=std_logic lab=d4b}
C {devices/lab_pin.sym} 280 420 0 1 {name=l33 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 280 440 0 1 {name=l34 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 280 460 0 1 {name=l35 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 280 480 0 1 {name=l36 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 280 500 0 1 {name=l37 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 280 520 0 1 {name=l38 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 280 540 0 1 {name=l39 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 280 560 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 580 0 1 {name=l41 sig_type=std_logic lab=vss}
C {ota_tail.sym} 620 520 0 0 {name=x5}
C {devices/lab_pin.sym} 700 480 0 1 {name=l42 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 540 480 0 0 {name=l43 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 700 500 0 1 {name=l44 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 700 520 0 1 {name=l45 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 700 540 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 560 0 1 {name=l47 sig_type=std_logic lab=vss}
C {bias_feed.sym} 1040 520 0 0 {name=x6}
C {devices/lab_pin.sym} 960 470 0 0 {name=l48 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 960 490 0 0 {name=l49 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1120 470 0 1 {name=l50 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1120 490 0 1 {name=l51 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l52 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 1120 530 0 1 {name=l53 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l55 sig_type=std_logic lab=vss}
C {bias_ncas.sym} 200 1040 0 0 {name=x7}
C {devices/lab_pin.sym} 280 1010 0 1 {name=l56 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 120 1010 0 0 {name=l57 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 280 1030 0 1 {name=l58 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 280 1050 0 1 {name=l59 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 280 1070 0 1 {name=l60 sig_type=std_logic lab=vss}
C {m_tref.sym} 620 1040 0 0 {name=x8}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l61 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 700 1030 0 1 {name=l62 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 700 1050 0 1 {name=l63 sig_type=std_logic lab=vss}
C {m_fbias.sym} 1040 1040 0 0 {name=x9}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l64 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 1120 1040 0 1 {name=l65 sig_type=std_logic lab=vss}
