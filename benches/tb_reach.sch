v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim reach bench: ota_inpair with trim_dac on its drains (out_a on dp, out_b on dn), as in the OTA.
The servo of the pair bench sets inn so that the currents into the two folding nodes are equal, so
offset_mv = V(inn) - V(inp) carries the pair's own offset and the DAC's share at the forced code.
Shifts are taken from the mid-scale reading (codes 15 and 16). Two halved pairs of kit devices
(all of A's units at 4u, or all of B's) give the offset of the planted fault input_pair_halved.
Tails 0.6 uA, inp at 0.5 V, drains at 0.3 V, DAC reference 7.0 nA.} -20 -300 0 0 0.3 0.3 {}
C {ota_inpair.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l3 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 680 -10 0 1 {name=l4 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 680 10 0 1 {name=l5 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 680 30 0 1 {name=l6 sig_type=std_logic lab=GND}
C {trim_dac.sym} 1000 0 0 0 {name=x2}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l7 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l8 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l10 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l11 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 920 0 0 0 {name=l12 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 920 20 0 0 {name=l13 sig_type=std_logic lab=d0b}
C {devices/lab_pin.sym} 920 40 0 0 {name=l14 sig_type=std_logic lab=d1b}
C {devices/lab_pin.sym} 920 60 0 0 {name=l15 sig_type=std_logic lab=d2b}
C {devices/lab_pin.sym} 920 80 0 0 {name=l16 sig_type=std_logic lab=d3b}
C {devices/lab_pin.sym} 920 100 0 0 {name=l17 sig_type=std_logic lab=d4b}
C {devices/lab_pin.sym} 1080 -100 0 1 {name=l18 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1080 -80 0 1 {name=l19 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1080 -60 0 1 {name=l20 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1080 -40 0 1 {name=l21 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1080 -20 0 1 {name=l22 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l23 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1080 20 0 1 {name=l24 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 1080 40 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 60 0 1 {name=l26 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MHAA1 model=sg13_hv_pmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 20 730 0 1 {name=l27 sig_type=std_logic lab=dp_ha}
C {devices/lab_pin.sym} -20 700 0 0 {name=l28 sig_type=std_logic lab=inp_ha}
C {devices/lab_pin.sym} 20 670 0 1 {name=l29 sig_type=std_logic lab=cs_ha}
C {devices/lab_pin.sym} 20 700 0 1 {name=l30 sig_type=std_logic lab=cs_ha}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 700 0 0 {name=MHAA2 model=sg13_hv_pmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 120 730 0 1 {name=l31 sig_type=std_logic lab=dp_ha}
C {devices/lab_pin.sym} 80 700 0 0 {name=l32 sig_type=std_logic lab=inp_ha}
C {devices/lab_pin.sym} 120 670 0 1 {name=l33 sig_type=std_logic lab=cs_ha}
C {devices/lab_pin.sym} 120 700 0 1 {name=l34 sig_type=std_logic lab=cs_ha}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MHAA3 model=sg13_hv_pmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 220 730 0 1 {name=l35 sig_type=std_logic lab=dp_ha}
C {devices/lab_pin.sym} 180 700 0 0 {name=l36 sig_type=std_logic lab=inp_ha}
C {devices/lab_pin.sym} 220 670 0 1 {name=l37 sig_type=std_logic lab=cs_ha}
C {devices/lab_pin.sym} 220 700 0 1 {name=l38 sig_type=std_logic lab=cs_ha}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=MHAA4 model=sg13_hv_pmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 320 730 0 1 {name=l39 sig_type=std_logic lab=dp_ha}
C {devices/lab_pin.sym} 280 700 0 0 {name=l40 sig_type=std_logic lab=inp_ha}
C {devices/lab_pin.sym} 320 670 0 1 {name=l41 sig_type=std_logic lab=cs_ha}
C {devices/lab_pin.sym} 320 700 0 1 {name=l42 sig_type=std_logic lab=cs_ha}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 700 0 0 {name=MHAB1 model=sg13_hv_pmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 420 730 0 1 {name=l43 sig_type=std_logic lab=dn_ha}
C {devices/lab_pin.sym} 380 700 0 0 {name=l44 sig_type=std_logic lab=inn_ha}
C {devices/lab_pin.sym} 420 670 0 1 {name=l45 sig_type=std_logic lab=cs_ha}
C {devices/lab_pin.sym} 420 700 0 1 {name=l46 sig_type=std_logic lab=cs_ha}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 700 0 0 {name=MHAB2 model=sg13_hv_pmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 520 730 0 1 {name=l47 sig_type=std_logic lab=dn_ha}
C {devices/lab_pin.sym} 480 700 0 0 {name=l48 sig_type=std_logic lab=inn_ha}
C {devices/lab_pin.sym} 520 670 0 1 {name=l49 sig_type=std_logic lab=cs_ha}
C {devices/lab_pin.sym} 520 700 0 1 {name=l50 sig_type=std_logic lab=cs_ha}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MHAB3 model=sg13_hv_pmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 620 730 0 1 {name=l51 sig_type=std_logic lab=dn_ha}
C {devices/lab_pin.sym} 580 700 0 0 {name=l52 sig_type=std_logic lab=inn_ha}
C {devices/lab_pin.sym} 620 670 0 1 {name=l53 sig_type=std_logic lab=cs_ha}
C {devices/lab_pin.sym} 620 700 0 1 {name=l54 sig_type=std_logic lab=cs_ha}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 700 0 0 {name=MHAB4 model=sg13_hv_pmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 720 730 0 1 {name=l55 sig_type=std_logic lab=dn_ha}
C {devices/lab_pin.sym} 680 700 0 0 {name=l56 sig_type=std_logic lab=inn_ha}
C {devices/lab_pin.sym} 720 670 0 1 {name=l57 sig_type=std_logic lab=cs_ha}
C {devices/lab_pin.sym} 720 700 0 1 {name=l58 sig_type=std_logic lab=cs_ha}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MHBA1 model=sg13_hv_pmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l59 sig_type=std_logic lab=dp_hb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l60 sig_type=std_logic lab=inp_hb}
C {devices/lab_pin.sym} 20 870 0 1 {name=l61 sig_type=std_logic lab=cs_hb}
C {devices/lab_pin.sym} 20 900 0 1 {name=l62 sig_type=std_logic lab=cs_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 900 0 0 {name=MHBA2 model=sg13_hv_pmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 120 930 0 1 {name=l63 sig_type=std_logic lab=dp_hb}
C {devices/lab_pin.sym} 80 900 0 0 {name=l64 sig_type=std_logic lab=inp_hb}
C {devices/lab_pin.sym} 120 870 0 1 {name=l65 sig_type=std_logic lab=cs_hb}
C {devices/lab_pin.sym} 120 900 0 1 {name=l66 sig_type=std_logic lab=cs_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MHBA3 model=sg13_hv_pmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 220 930 0 1 {name=l67 sig_type=std_logic lab=dp_hb}
C {devices/lab_pin.sym} 180 900 0 0 {name=l68 sig_type=std_logic lab=inp_hb}
C {devices/lab_pin.sym} 220 870 0 1 {name=l69 sig_type=std_logic lab=cs_hb}
C {devices/lab_pin.sym} 220 900 0 1 {name=l70 sig_type=std_logic lab=cs_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MHBA4 model=sg13_hv_pmos w=8u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 320 930 0 1 {name=l71 sig_type=std_logic lab=dp_hb}
C {devices/lab_pin.sym} 280 900 0 0 {name=l72 sig_type=std_logic lab=inp_hb}
C {devices/lab_pin.sym} 320 870 0 1 {name=l73 sig_type=std_logic lab=cs_hb}
C {devices/lab_pin.sym} 320 900 0 1 {name=l74 sig_type=std_logic lab=cs_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MHBB1 model=sg13_hv_pmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 420 930 0 1 {name=l75 sig_type=std_logic lab=dn_hb}
C {devices/lab_pin.sym} 380 900 0 0 {name=l76 sig_type=std_logic lab=inn_hb}
C {devices/lab_pin.sym} 420 870 0 1 {name=l77 sig_type=std_logic lab=cs_hb}
C {devices/lab_pin.sym} 420 900 0 1 {name=l78 sig_type=std_logic lab=cs_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 900 0 0 {name=MHBB2 model=sg13_hv_pmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 520 930 0 1 {name=l79 sig_type=std_logic lab=dn_hb}
C {devices/lab_pin.sym} 480 900 0 0 {name=l80 sig_type=std_logic lab=inn_hb}
C {devices/lab_pin.sym} 520 870 0 1 {name=l81 sig_type=std_logic lab=cs_hb}
C {devices/lab_pin.sym} 520 900 0 1 {name=l82 sig_type=std_logic lab=cs_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=MHBB3 model=sg13_hv_pmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 620 930 0 1 {name=l83 sig_type=std_logic lab=dn_hb}
C {devices/lab_pin.sym} 580 900 0 0 {name=l84 sig_type=std_logic lab=inn_hb}
C {devices/lab_pin.sym} 620 870 0 1 {name=l85 sig_type=std_logic lab=cs_hb}
C {devices/lab_pin.sym} 620 900 0 1 {name=l86 sig_type=std_logic lab=cs_hb}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 900 0 0 {name=MHBB4 model=sg13_hv_pmos w=4u l=1u ng=1 m=1}
C {devices/lab_pin.sym} 720 930 0 1 {name=l87 sig_type=std_logic lab=dn_hb}
C {devices/lab_pin.sym} 680 900 0 0 {name=l88 sig_type=std_logic lab=inn_hb}
C {devices/lab_pin.sym} 720 870 0 1 {name=l89 sig_type=std_logic lab=cs_hb}
C {devices/lab_pin.sym} 720 900 0 1 {name=l90 sig_type=std_logic lab=cs_hb}
C {devices/vsource.sym} 0 250 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 0 220 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 280 0 0 {name=l92 lab=GND}
C {devices/isource.sym} 120 250 0 0 {name=Itail value=0.6u}
C {devices/lab_pin.sym} 120 220 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 280 0 0 {name=l94 sig_type=std_logic lab=cs}
C {devices/vsource.sym} 240 250 0 0 {name=Vinp value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 240 220 0 0 {name=l95 sig_type=std_logic lab=inp}
C {devices/gnd.sym} 240 280 0 0 {name=l96 lab=GND}
C {devices/bsource.sym} 360 250 0 0 {name=Binn VAR=V FUNC="'0.5 + 0.2*tanh(5e10*(i(Vmeas_b) - i(Vmeas_a)))'" m=1}
C {devices/lab_pin.sym} 360 220 0 0 {name=l97 sig_type=std_logic lab=inn}
C {devices/gnd.sym} 360 280 0 0 {name=l98 lab=GND}
C {devices/ammeter.sym} 480 250 0 0 {name=Vmeas_a savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} 480 220 0 0 {name=l99 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 480 280 0 0 {name=l100 sig_type=std_logic lab=da}
C {devices/vsource.sym} 600 250 0 0 {name=Vda value=0.3 savecurrent=false}
C {devices/lab_pin.sym} 600 220 0 0 {name=l101 sig_type=std_logic lab=da}
C {devices/gnd.sym} 600 280 0 0 {name=l102 lab=GND}
C {devices/ammeter.sym} 720 250 0 0 {name=Vmeas_b savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} 720 220 0 0 {name=l103 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 720 280 0 0 {name=l104 sig_type=std_logic lab=db}
C {devices/vsource.sym} 840 250 0 0 {name=Vdb value=0.3 savecurrent=false}
C {devices/lab_pin.sym} 840 220 0 0 {name=l105 sig_type=std_logic lab=db}
C {devices/gnd.sym} 840 280 0 0 {name=l106 lab=GND}
C {devices/isource.sym} 960 250 0 0 {name=Iref value=7.0n}
C {devices/lab_pin.sym} 960 220 0 0 {name=l107 sig_type=std_logic lab=iref}
C {devices/gnd.sym} 960 280 0 0 {name=l108 lab=GND}
C {devices/vsource.sym} 1080 250 0 0 {name=Vd0 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1080 220 0 0 {name=l109 sig_type=std_logic lab=d0}
C {devices/gnd.sym} 1080 280 0 0 {name=l110 lab=GND}
C {devices/vsource.sym} 1200 250 0 0 {name=Vd1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l111 sig_type=std_logic lab=d1}
C {devices/gnd.sym} 1200 280 0 0 {name=l112 lab=GND}
C {devices/vsource.sym} 1320 250 0 0 {name=Vd2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l113 sig_type=std_logic lab=d2}
C {devices/gnd.sym} 1320 280 0 0 {name=l114 lab=GND}
C {devices/vsource.sym} 1440 250 0 0 {name=Vd3 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1440 220 0 0 {name=l115 sig_type=std_logic lab=d3}
C {devices/gnd.sym} 1440 280 0 0 {name=l116 lab=GND}
C {devices/vsource.sym} 1560 250 0 0 {name=Vd4 value=0 savecurrent=false}
C {devices/lab_pin.sym} 1560 220 0 0 {name=l117 sig_type=std_logic lab=d4}
C {devices/gnd.sym} 1560 280 0 0 {name=l118 lab=GND}
C {devices/vsource.sym} 1680 250 0 0 {name=Vd0b value=0 savecurrent=false}
C {devices/lab_pin.sym} 1680 220 0 0 {name=l119 sig_type=std_logic lab=d0b}
C {devices/gnd.sym} 1680 280 0 0 {name=l120 lab=GND}
C {devices/vsource.sym} 1800 250 0 0 {name=Vd1b value=0 savecurrent=false}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l121 sig_type=std_logic lab=d1b}
C {devices/gnd.sym} 1800 280 0 0 {name=l122 lab=GND}
C {devices/vsource.sym} 1920 250 0 0 {name=Vd2b value=0 savecurrent=false}
C {devices/lab_pin.sym} 1920 220 0 0 {name=l123 sig_type=std_logic lab=d2b}
C {devices/gnd.sym} 1920 280 0 0 {name=l124 lab=GND}
C {devices/vsource.sym} 2040 250 0 0 {name=Vd3b value=0 savecurrent=false}
C {devices/lab_pin.sym} 2040 220 0 0 {name=l125 sig_type=std_logic lab=d3b}
C {devices/gnd.sym} 2040 280 0 0 {name=l126 lab=GND}
C {devices/vsource.sym} 2160 250 0 0 {name=Vd4b value=0 savecurrent=false}
C {devices/lab_pin.sym} 2160 220 0 0 {name=l127 sig_type=std_logic lab=d4b}
C {devices/gnd.sym} 2160 280 0 0 {name=l128 lab=GND}
C {devices/isource.sym} 0 1150 0 0 {name=Itail_ha value=0.6u}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1180 0 0 {name=l130 sig_type=std_logic lab=cs_ha}
C {devices/vsource.sym} 120 1150 0 0 {name=Vinp_ha value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 120 1120 0 0 {name=l131 sig_type=std_logic lab=inp_ha}
C {devices/gnd.sym} 120 1180 0 0 {name=l132 lab=GND}
C {devices/bsource.sym} 240 1150 0 0 {name=Binn_ha VAR=V FUNC="'0.5 + 0.2*tanh(5e10*(i(Vmeas_b_ha) - i(Vmeas_a_ha)))'" m=1}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l133 sig_type=std_logic lab=inn_ha}
C {devices/gnd.sym} 240 1180 0 0 {name=l134 lab=GND}
C {devices/ammeter.sym} 360 1150 0 0 {name=Vmeas_a_ha savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} 360 1120 0 0 {name=l135 sig_type=std_logic lab=dp_ha}
C {devices/lab_pin.sym} 360 1180 0 0 {name=l136 sig_type=std_logic lab=da_ha}
C {devices/vsource.sym} 480 1150 0 0 {name=Vda_ha value=0.3 savecurrent=false}
C {devices/lab_pin.sym} 480 1120 0 0 {name=l137 sig_type=std_logic lab=da_ha}
C {devices/gnd.sym} 480 1180 0 0 {name=l138 lab=GND}
C {devices/ammeter.sym} 600 1150 0 0 {name=Vmeas_b_ha savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} 600 1120 0 0 {name=l139 sig_type=std_logic lab=dn_ha}
C {devices/lab_pin.sym} 600 1180 0 0 {name=l140 sig_type=std_logic lab=db_ha}
C {devices/vsource.sym} 720 1150 0 0 {name=Vdb_ha value=0.3 savecurrent=false}
C {devices/lab_pin.sym} 720 1120 0 0 {name=l141 sig_type=std_logic lab=db_ha}
C {devices/gnd.sym} 720 1180 0 0 {name=l142 lab=GND}
C {devices/isource.sym} 0 1300 0 0 {name=Itail_hb value=0.6u}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l144 sig_type=std_logic lab=cs_hb}
C {devices/vsource.sym} 120 1300 0 0 {name=Vinp_hb value=0.5 savecurrent=false}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l145 sig_type=std_logic lab=inp_hb}
C {devices/gnd.sym} 120 1330 0 0 {name=l146 lab=GND}
C {devices/bsource.sym} 240 1300 0 0 {name=Binn_hb VAR=V FUNC="'0.5 + 0.2*tanh(5e10*(i(Vmeas_b_hb) - i(Vmeas_a_hb)))'" m=1}
C {devices/lab_pin.sym} 240 1270 0 0 {name=l147 sig_type=std_logic lab=inn_hb}
C {devices/gnd.sym} 240 1330 0 0 {name=l148 lab=GND}
C {devices/ammeter.sym} 360 1300 0 0 {name=Vmeas_a_hb savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} 360 1270 0 0 {name=l149 sig_type=std_logic lab=dp_hb}
C {devices/lab_pin.sym} 360 1330 0 0 {name=l150 sig_type=std_logic lab=da_hb}
C {devices/vsource.sym} 480 1300 0 0 {name=Vda_hb value=0.3 savecurrent=false}
C {devices/lab_pin.sym} 480 1270 0 0 {name=l151 sig_type=std_logic lab=da_hb}
C {devices/gnd.sym} 480 1330 0 0 {name=l152 lab=GND}
C {devices/ammeter.sym} 600 1300 0 0 {name=Vmeas_b_hb savecurrent=false spice_ignore=0}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l153 sig_type=std_logic lab=dn_hb}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l154 sig_type=std_logic lab=db_hb}
C {devices/vsource.sym} 720 1300 0 0 {name=Vdb_hb value=0.3 savecurrent=false}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l155 sig_type=std_logic lab=db_hb}
C {devices/gnd.sym} 720 1330 0 0 {name=l156 lab=GND}
C {devices/code_shown.sym} 1400 -60 0 0 {name=CONTROL only_toplevel=false value="
.control
* the halved pairs, and the supply for the code sources
op
let vsup = v(vdd)
set vs = "$&vsup"
let halved_a_mv = (v(inn_ha) - v(inp_ha)) * 1e3
let halved_b_mv = (v(inn_hb) - v(inp_hb)) * 1e3
set ha = "$&halved_a_mv"
set hb = "$&halved_b_mv"
print halved_a_mv
print halved_b_mv

* offset at each forced code
setplot const
let codes = vector(8)
let codes[0] = 0
let codes[1] = 7
let codes[2] = 8
let codes[3] = 15
let codes[4] = 16
let codes[5] = 23
let codes[6] = 24
let codes[7] = 31
let offs = vector(8) * 0
let j = 0
while j < 8
  let code = codes[j]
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
  let now = (v(inn) - v(inp)) * 1e3
  set now_mv = "$&now"
  setplot const
  let offs[j] = $now_mv
  let j = j + 1
end

* shifts from mid-scale, steps, range
let mid = (offs[3] + offs[4]) / 2
let range_low_mv = offs[0] - mid
let range_high_mv = offs[7] - mid
let lsb_mv = (offs[7] - offs[0]) / 31
let shift_c7_mv = offs[1] - mid
let step_c7_mv = offs[2] - offs[1]
let shift_c24_mv = offs[6] - mid
let step_c24_mv = offs[6] - offs[5]
print range_low_mv
print range_high_mv
print lsb_mv
print shift_c7_mv
print step_c7_mv
print shift_c24_mv
print step_c24_mv

* each halved pair against the range on its own side (the weights pick rpos or rneg by the sign)
let ends = vector(2)
let ends[0] = range_low_mv
let ends[1] = range_high_mv
let rneg = vecmin(ends)
let rpos = vecmax(ends)
let ha = $ha
let hb = $hb
let ra = abs(ha) / ((abs(ha) + ha) / (2 * abs(ha)) * rpos - (abs(ha) - ha) / (2 * abs(ha)) * rneg)
let rb = abs(hb) / ((abs(hb) + hb) / (2 * abs(hb)) * rpos - (abs(hb) - hb) / (2 * abs(hb)) * rneg)
let both = vector(2)
let both[0] = ra
let both[1] = rb
let halved_over_range = vecmin(both)
print halved_over_range
.endc
"}
