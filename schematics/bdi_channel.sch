v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bdi_channel: buffered direct injection channel with trimmed detector bias} -60 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vrst}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=rst}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=rstb}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=th}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=thb}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=sel}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=selb}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=pch}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=d0}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=d1}
C {devices/ipin.sym} -200 480 0 0 {name=p13 lab=d2}
C {devices/ipin.sym} -200 520 0 0 {name=p14 lab=d3}
C {devices/ipin.sym} -200 560 0 0 {name=p15 lab=d4}
C {devices/ipin.sym} -200 600 0 0 {name=p16 lab=d0b}
C {devices/ipin.sym} -200 640 0 0 {name=p17 lab=d1b}
C {devices/ipin.sym} -200 680 0 0 {name=p18 lab=d2b}
C {devices/ipin.sym} -200 720 0 0 {name=p19 lab=d3b}
C {devices/ipin.sym} -200 760 0 0 {name=p20 lab=d4b}
C {devices/ipin.sym} -200 800 0 0 {name=p21 lab=ibias}
C {devices/opin.sym} -200 840 0 0 {name=p22 lab=bus}
C {devices/iopin.sym} -200 880 0 0 {name=p23 lab=vdd}
C {devices/iopin.sym} -200 920 0 0 {name=p24 lab=vss}
C {ota.sym} 200 0 0 0 {name=x1}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l4 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l5 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 100 -20 0 0 {name=l6 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 100 0 0 0 {name=l7 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 100 20 0 0 {name=l8 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 100 40 0 0 {name=l9 sig_type=std_logic lab=d0b}
C {devices/lab_pin.sym} 100 60 0 0 {name=l10 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 100 80 0 0 {name=l11 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 100 100 0 0 {name=l12 sig_type=std_logic lab=d3b}
C {devices/lab_pin.sym} 100 120 0 0 {name=l13 sig_type=std_logic lab=d4b}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l14 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l15 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {m_inj.sym} 620 0 0 0 {name=x2}
C {devices/lab_pin.sym} 540 -20 0 0 {name=l18 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 700 -20 0 1 {name=l19 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 700 20 0 1 {name=l21 sig_type=std_logic lab=vss}
C {c_comp.sym} 1040 0 0 0 {name=x3}
C {devices/lab_pin.sym} 1120 -10 0 1 {name=l22 sig_type=std_logic lab=og}
C {devices/lab_pin.sym} 1120 10 0 1 {name=l23 sig_type=std_logic lab=vss}
C {c_int.sym} 200 520 0 0 {name=x4}
C {devices/lab_pin.sym} 280 510 0 1 {name=l24 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 280 530 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sw_rst.sym} 620 520 0 0 {name=x5}
C {devices/lab_pin.sym} 540 500 0 0 {name=l26 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 540 520 0 0 {name=l27 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 700 500 0 1 {name=l28 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 700 520 0 1 {name=l29 sig_type=std_logic lab=vrst}
C {devices/lab_pin.sym} 700 540 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sw_thn.sym} 1040 520 0 0 {name=x6}
C {devices/lab_pin.sym} 960 500 0 0 {name=l31 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 960 520 0 0 {name=l32 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 1120 500 0 1 {name=l33 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l34 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sw_thp.sym} 200 1040 0 0 {name=x7}
C {devices/lab_pin.sym} 120 1020 0 0 {name=l36 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 120 1040 0 0 {name=l37 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 280 1020 0 1 {name=l38 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 280 1040 0 1 {name=l39 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 280 1060 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {c_hold.sym} 620 1040 0 0 {name=x8}
C {devices/lab_pin.sym} 700 1030 0 1 {name=l41 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 700 1050 0 1 {name=l42 sig_type=std_logic lab=vss}
C {m_fol.sym} 1040 1040 0 0 {name=x9}
C {devices/lab_pin.sym} 960 1020 0 0 {name=l43 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1120 1020 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1040 0 1 {name=l45 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 1120 1060 0 1 {name=l46 sig_type=std_logic lab=vss}
C {m_fsink.sym} 200 1560 0 0 {name=x10}
C {devices/lab_pin.sym} 120 1550 0 0 {name=l47 sig_type=std_logic lab=fbias}
C {devices/lab_pin.sym} 280 1550 0 1 {name=l48 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sw_sel.sym} 620 1560 0 0 {name=x11}
C {devices/lab_pin.sym} 540 1540 0 0 {name=l50 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 700 1540 0 1 {name=l51 sig_type=std_logic lab=bus}
C {devices/lab_pin.sym} 700 1560 0 1 {name=l52 sig_type=std_logic lab=fo}
C {devices/lab_pin.sym} 700 1580 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sw_pch.sym} 1040 1560 0 0 {name=x12}
C {devices/lab_pin.sym} 960 1550 0 0 {name=l54 sig_type=std_logic lab=pch}
C {devices/lab_pin.sym} 1120 1550 0 1 {name=l55 sig_type=std_logic lab=bus}
C {devices/lab_pin.sym} 1120 1570 0 1 {name=l56 sig_type=std_logic lab=vss}
