v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch bench: each switch opens onto a 1 pF load with a 1 ns gate edge at 2 us, once with its half
dummy clocked and once with the dummy's gate held off. The charge is the load's step times 1 pF, positive up.
Reset switch at vrst = 2.8 V. Track-and-hold gate (sw_thn with sw_thp) at 0.88, 1.63 and 2.38 V, the hold range.
Droop: the gate opens on 0.5 pF (C_hold) at 0.88 and 2.38 V, int then steps to vrst as reset closes,
and the hold node is read 20 us later. On-resistance from 10 mV across each closed switch.} -20 -300 0 0 0.3 0.3 {}
C {sw_rst.sym} 600 0 0 0 {name=xr1}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l1 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 520 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 680 -20 0 1 {name=l3 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 680 0 0 1 {name=l4 sig_type=std_logic lab=vrst}
C {devices/lab_pin.sym} 680 20 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sw_rst.sym} 600 80 0 0 {name=xr2}
C {devices/lab_pin.sym} 520 60 0 0 {name=l6 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 520 80 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 60 0 1 {name=l8 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 680 80 0 1 {name=l9 sig_type=std_logic lab=vrst}
C {devices/lab_pin.sym} 680 100 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sw_thn.sym} 600 160 0 0 {name=xn0a}
C {devices/lab_pin.sym} 520 140 0 0 {name=l11 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 520 160 0 0 {name=l12 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 680 140 0 1 {name=l13 sig_type=std_logic lab=hlo1}
C {devices/lab_pin.sym} 680 160 0 1 {name=l14 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 680 180 0 1 {name=l15 sig_type=std_logic lab=GND}
C {sw_thp.sym} 600 240 0 0 {name=xp0a}
C {devices/lab_pin.sym} 520 220 0 0 {name=l16 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 520 240 0 0 {name=l17 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 680 220 0 1 {name=l18 sig_type=std_logic lab=hlo1}
C {devices/lab_pin.sym} 680 240 0 1 {name=l19 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 680 260 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sw_thn.sym} 600 320 0 0 {name=xn0b}
C {devices/lab_pin.sym} 520 300 0 0 {name=l21 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 520 320 0 0 {name=l22 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 680 300 0 1 {name=l23 sig_type=std_logic lab=hlo2}
C {devices/lab_pin.sym} 680 320 0 1 {name=l24 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 680 340 0 1 {name=l25 sig_type=std_logic lab=GND}
C {sw_thp.sym} 600 400 0 0 {name=xp0b}
C {devices/lab_pin.sym} 520 380 0 0 {name=l26 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 520 400 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 380 0 1 {name=l28 sig_type=std_logic lab=hlo2}
C {devices/lab_pin.sym} 680 400 0 1 {name=l29 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 680 420 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sw_thn.sym} 600 480 0 0 {name=xn1a}
C {devices/lab_pin.sym} 520 460 0 0 {name=l31 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 520 480 0 0 {name=l32 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 680 460 0 1 {name=l33 sig_type=std_logic lab=hmid1}
C {devices/lab_pin.sym} 680 480 0 1 {name=l34 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 680 500 0 1 {name=l35 sig_type=std_logic lab=GND}
C {sw_thp.sym} 600 560 0 0 {name=xp1a}
C {devices/lab_pin.sym} 520 540 0 0 {name=l36 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 520 560 0 0 {name=l37 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 680 540 0 1 {name=l38 sig_type=std_logic lab=hmid1}
C {devices/lab_pin.sym} 680 560 0 1 {name=l39 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 680 580 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sw_thn.sym} 600 640 0 0 {name=xn1b}
C {devices/lab_pin.sym} 520 620 0 0 {name=l41 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 520 640 0 0 {name=l42 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 680 620 0 1 {name=l43 sig_type=std_logic lab=hmid2}
C {devices/lab_pin.sym} 680 640 0 1 {name=l44 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 680 660 0 1 {name=l45 sig_type=std_logic lab=GND}
C {sw_thp.sym} 600 720 0 0 {name=xp1b}
C {devices/lab_pin.sym} 520 700 0 0 {name=l46 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 520 720 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 700 0 1 {name=l48 sig_type=std_logic lab=hmid2}
C {devices/lab_pin.sym} 680 720 0 1 {name=l49 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 680 740 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sw_thn.sym} 600 800 0 0 {name=xn2a}
C {devices/lab_pin.sym} 520 780 0 0 {name=l51 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 520 800 0 0 {name=l52 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 680 780 0 1 {name=l53 sig_type=std_logic lab=hhi1}
C {devices/lab_pin.sym} 680 800 0 1 {name=l54 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 680 820 0 1 {name=l55 sig_type=std_logic lab=GND}
C {sw_thp.sym} 600 880 0 0 {name=xp2a}
C {devices/lab_pin.sym} 520 860 0 0 {name=l56 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 520 880 0 0 {name=l57 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 680 860 0 1 {name=l58 sig_type=std_logic lab=hhi1}
C {devices/lab_pin.sym} 680 880 0 1 {name=l59 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 680 900 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sw_thn.sym} 600 960 0 0 {name=xn2b}
C {devices/lab_pin.sym} 520 940 0 0 {name=l61 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 520 960 0 0 {name=l62 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 680 940 0 1 {name=l63 sig_type=std_logic lab=hhi2}
C {devices/lab_pin.sym} 680 960 0 1 {name=l64 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 680 980 0 1 {name=l65 sig_type=std_logic lab=GND}
C {sw_thp.sym} 600 1040 0 0 {name=xp2b}
C {devices/lab_pin.sym} 520 1020 0 0 {name=l66 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 520 1040 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1020 0 1 {name=l68 sig_type=std_logic lab=hhi2}
C {devices/lab_pin.sym} 680 1040 0 1 {name=l69 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 680 1060 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sw_thn.sym} 600 1120 0 0 {name=xn0d}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l71 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 520 1120 0 0 {name=l72 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 680 1100 0 1 {name=l73 sig_type=std_logic lab=dlo}
C {devices/lab_pin.sym} 680 1120 0 1 {name=l74 sig_type=std_logic lab=ilo}
C {devices/lab_pin.sym} 680 1140 0 1 {name=l75 sig_type=std_logic lab=GND}
C {sw_thp.sym} 600 1200 0 0 {name=xp0d}
C {devices/lab_pin.sym} 520 1180 0 0 {name=l76 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l77 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 680 1180 0 1 {name=l78 sig_type=std_logic lab=dlo}
C {devices/lab_pin.sym} 680 1200 0 1 {name=l79 sig_type=std_logic lab=ilo}
C {devices/lab_pin.sym} 680 1220 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sw_thn.sym} 600 1280 0 0 {name=xn1d}
C {devices/lab_pin.sym} 520 1260 0 0 {name=l81 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 520 1280 0 0 {name=l82 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 680 1260 0 1 {name=l83 sig_type=std_logic lab=dhi}
C {devices/lab_pin.sym} 680 1280 0 1 {name=l84 sig_type=std_logic lab=ihi}
C {devices/lab_pin.sym} 680 1300 0 1 {name=l85 sig_type=std_logic lab=GND}
C {sw_thp.sym} 600 1360 0 0 {name=xp1d}
C {devices/lab_pin.sym} 520 1340 0 0 {name=l86 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 520 1360 0 0 {name=l87 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 680 1340 0 1 {name=l88 sig_type=std_logic lab=dhi}
C {devices/lab_pin.sym} 680 1360 0 1 {name=l89 sig_type=std_logic lab=ihi}
C {devices/lab_pin.sym} 680 1380 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sw_rst.sym} 600 1440 0 0 {name=xr3}
C {devices/lab_pin.sym} 520 1420 0 0 {name=l91 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 520 1440 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1420 0 1 {name=l93 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 680 1440 0 1 {name=l94 sig_type=std_logic lab=vrst}
C {devices/lab_pin.sym} 680 1460 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sw_thn.sym} 600 1520 0 0 {name=xn9}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 1520 0 0 {name=l97 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 680 1500 0 1 {name=l98 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 680 1520 0 1 {name=l99 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 680 1540 0 1 {name=l100 sig_type=std_logic lab=GND}
C {sw_thp.sym} 600 1600 0 0 {name=xp9}
C {devices/lab_pin.sym} 520 1580 0 0 {name=l101 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} 520 1600 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1580 0 1 {name=l103 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 680 1600 0 1 {name=l104 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 680 1620 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {sw_sel.sym} 600 1680 0 0 {name=xs1}
C {devices/lab_pin.sym} 520 1660 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1660 0 1 {name=l107 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 680 1680 0 1 {name=l108 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 680 1700 0 1 {name=l109 sig_type=std_logic lab=GND}
C {sw_pch.sym} 600 1760 0 0 {name=xc1}
C {devices/lab_pin.sym} 520 1750 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 1750 0 1 {name=l111 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 680 1770 0 1 {name=l112 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 0 400 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 0 370 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 430 0 0 {name=l114 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 80 400 0 0 {name=Vrst value="2.8" savecurrent=false}
C {devices/lab_pin.sym} 80 370 0 0 {name=l115 sig_type=std_logic lab=vrst}
C {devices/lab_pin.sym} 80 430 0 0 {name=l116 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 160 400 0 0 {name=Vth value="pwl 0 \{vdd\} 2u \{vdd\} 2.001u 0" savecurrent=false}
C {devices/lab_pin.sym} 160 370 0 0 {name=l117 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 160 430 0 0 {name=l118 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 240 400 0 0 {name=Vthb value="pwl 0 0 2u 0 2.001u \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 240 370 0 0 {name=l119 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 240 430 0 0 {name=l120 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 320 400 0 0 {name=Vrstb value="pwl 0 0 2u 0 2.001u \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 320 370 0 0 {name=l121 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 320 430 0 0 {name=l122 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 400 400 0 0 {name=Vrsti value="pwl 0 \{vdd\} 2u \{vdd\} 2.001u 0" savecurrent=false}
C {devices/lab_pin.sym} 400 370 0 0 {name=l123 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 400 430 0 0 {name=l124 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 480 400 0 0 {name=Vlo value="0.88" savecurrent=false}
C {devices/lab_pin.sym} 480 370 0 0 {name=l125 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 480 430 0 0 {name=l126 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 560 400 0 0 {name=Vmid value="1.63" savecurrent=false}
C {devices/lab_pin.sym} 560 370 0 0 {name=l127 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 560 430 0 0 {name=l128 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 640 400 0 0 {name=Vhi value="2.38" savecurrent=false}
C {devices/lab_pin.sym} 640 370 0 0 {name=l129 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 640 430 0 0 {name=l130 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 720 400 0 0 {name=Vilo value="pwl 0 0.88 2.1u 0.88 2.2u 2.8" savecurrent=false}
C {devices/lab_pin.sym} 720 370 0 0 {name=l131 sig_type=std_logic lab=ilo}
C {devices/lab_pin.sym} 720 430 0 0 {name=l132 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 800 400 0 0 {name=Vihi value="pwl 0 2.38 2.1u 2.38 2.2u 2.8" savecurrent=false}
C {devices/lab_pin.sym} 800 370 0 0 {name=l133 sig_type=std_logic lab=ihi}
C {devices/lab_pin.sym} 800 430 0 0 {name=l134 sig_type=std_logic lab=GND}
C {devices/capa.sym} 880 400 0 0 {name=Cr1 value="1p" m=1}
C {devices/lab_pin.sym} 880 370 0 0 {name=l135 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 880 430 0 0 {name=l136 sig_type=std_logic lab=GND}
C {devices/capa.sym} 960 400 0 0 {name=Cr2 value="1p" m=1}
C {devices/lab_pin.sym} 960 370 0 0 {name=l137 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 960 430 0 0 {name=l138 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1040 400 0 0 {name=Chlo1 value="1p" m=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l139 sig_type=std_logic lab=hlo1}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l140 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1120 400 0 0 {name=Chlo2 value="1p" m=1}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l141 sig_type=std_logic lab=hlo2}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l142 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1200 400 0 0 {name=Chmid1 value="1p" m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l143 sig_type=std_logic lab=hmid1}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l144 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1280 400 0 0 {name=Chmid2 value="1p" m=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l145 sig_type=std_logic lab=hmid2}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l146 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1360 400 0 0 {name=Chhi1 value="1p" m=1}
C {devices/lab_pin.sym} 1360 370 0 0 {name=l147 sig_type=std_logic lab=hhi1}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l148 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1440 400 0 0 {name=Chhi2 value="1p" m=1}
C {devices/lab_pin.sym} 1440 370 0 0 {name=l149 sig_type=std_logic lab=hhi2}
C {devices/lab_pin.sym} 1440 430 0 0 {name=l150 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1520 400 0 0 {name=Cdlo value="0.5p" m=1}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l151 sig_type=std_logic lab=dlo}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l152 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1600 400 0 0 {name=Cdhi value="0.5p" m=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l153 sig_type=std_logic lab=dhi}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l154 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 1680 400 0 0 {name=Vra value="2.79" savecurrent=false}
C {devices/lab_pin.sym} 1680 370 0 0 {name=l155 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} 1680 430 0 0 {name=l156 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 1760 400 0 0 {name=Vta value="dc 1.6" savecurrent=false}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l157 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1760 430 0 0 {name=l158 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 1840 400 0 0 {name=Vtd value="0.01" savecurrent=false}
C {devices/lab_pin.sym} 1840 370 0 0 {name=l159 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1840 430 0 0 {name=l160 sig_type=std_logic lab=ta}
C {devices/vsource.sym} 1920 400 0 0 {name=Vsa value="dc 0.8" savecurrent=false}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l161 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l162 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 2000 400 0 0 {name=Vsd value="0.01" savecurrent=false}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l163 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l164 sig_type=std_logic lab=sa}
C {devices/vsource.sym} 2080 400 0 0 {name=Vca value="0.01" savecurrent=false}
C {devices/lab_pin.sym} 2080 370 0 0 {name=l165 sig_type=std_logic lab=ca}
C {devices/lab_pin.sym} 2080 430 0 0 {name=l166 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 1200 -60 0 0 {name=CONTROL only_toplevel=false value="
.control
tran 10n 23u
* charge onto 1 pF: the step from just before the edge to 0.5 us after it
meas tran r1a find v(r1) at=1.99u
meas tran r1b find v(r1) at=2.5u
meas tran r2a find v(r2) at=1.99u
meas tran r2b find v(r2) at=2.5u
let rst_q_fc = (r1b - r1a) * 1000
let rst_q_nodummy_fc = (r2b - r2a) * 1000
let rst_q_ratio = rst_q_fc / rst_q_nodummy_fc
print rst_q_fc
print rst_q_nodummy_fc
print rst_q_ratio
meas tran alo1 find v(hlo1) at=1.99u
meas tran blo1 find v(hlo1) at=2.5u
meas tran alo2 find v(hlo2) at=1.99u
meas tran blo2 find v(hlo2) at=2.5u
let th_q_lo_fc = (blo1 - alo1) * 1000
let th_q_nodummy_lo_fc = (blo2 - alo2) * 1000
print th_q_lo_fc
print th_q_nodummy_lo_fc
meas tran amid1 find v(hmid1) at=1.99u
meas tran bmid1 find v(hmid1) at=2.5u
meas tran amid2 find v(hmid2) at=1.99u
meas tran bmid2 find v(hmid2) at=2.5u
let th_q_mid_fc = (bmid1 - amid1) * 1000
let th_q_nodummy_mid_fc = (bmid2 - amid2) * 1000
print th_q_mid_fc
print th_q_nodummy_mid_fc
meas tran ahi1 find v(hhi1) at=1.99u
meas tran bhi1 find v(hhi1) at=2.5u
meas tran ahi2 find v(hhi2) at=1.99u
meas tran bhi2 find v(hhi2) at=2.5u
let th_q_hi_fc = (bhi1 - ahi1) * 1000
let th_q_nodummy_hi_fc = (bhi2 - ahi2) * 1000
print th_q_hi_fc
print th_q_nodummy_hi_fc
* spread of the gate's charge over the hold range
let th_q_all = vector(3)
let th_q_all[0] = th_q_lo_fc
let th_q_all[1] = th_q_mid_fc
let th_q_all[2] = th_q_hi_fc
let th_q_spread_fc = vecmax(th_q_all) - vecmin(th_q_all)
let th_q_worst_fc = vecmax(abs(th_q_all))
print th_q_spread_fc
print th_q_worst_fc
* droop over the 20 us select slot, reset holding int at vrst
meas tran dlopre find v(dlo) at=2.05u
meas tran dhipre find v(dhi) at=2.05u
meas tran dlo0 find v(dlo) at=2.5u
meas tran dlo1 find v(dlo) at=22.5u
meas tran dhi0 find v(dhi) at=2.5u
meas tran dhi1 find v(dhi) at=22.5u
let th_droop_lo_mv = (dlo1 - dlo0) * 1000
let th_droop_hi_mv = (dhi1 - dhi0) * 1000
let th_droop_all = vector(2)
let th_droop_all[0] = th_droop_lo_mv
let th_droop_all[1] = th_droop_hi_mv
let th_droop_worst_mv = vecmax(abs(th_droop_all))
* the held level's step as int jumps to vrst, through the open gate's capacitance
let th_kick_lo_mv = (dlo0 - dlopre) * 1000
let th_kick_hi_mv = (dhi0 - dhipre) * 1000
print th_droop_lo_mv
print th_droop_hi_mv
print th_droop_worst_mv
print th_kick_lo_mv
print th_kick_hi_mv
* on-resistance
op
let rst_ron_kohm = 0.01 / abs(i(Vra)) / 1000
let pch_ron_kohm = 0.01 / abs(i(Vca)) / 1000
print rst_ron_kohm
print pch_ron_kohm
dc Vta 0.88 2.8 0.02
let th_ron_max_kohm = vecmax(0.01 / abs(i(Vtd))) / 1000
print th_ron_max_kohm
dc Vsa 0.1 1.6 0.02
let sel_ron_max_kohm = vecmax(0.01 / abs(i(Vsd))) / 1000
print sel_ron_max_kohm
.endc
"}
