v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {frame: the channel's clocks for two frames and the next integration; the second frame's select slot lasts stretch slots} -60 -160 0 0 0.4 0.4 {}
C {devices/opin.sym} -200 0 0 0 {name=p1 lab=rst}
C {devices/vsource.sym} 0 500 0 0 {name=Vrst value="pwl(0 \{vdd\} \{ti0\} \{vdd\} \{ti0+tr\} 0 \{tr0\} 0 \{tr0+tr\} \{vdd\} \{tn0\} \{vdd\} \{tn0+tr\} 0 \{tr0_2\} 0 \{tr0_2+tr\} \{vdd\} \{tn0_2\} \{vdd\} \{tn0_2+tr\} 0 \{tr0_3\} 0 \{tr0_3+tr\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 0 470 0 1 {name=l1 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 0 530 0 1 {name=l2 sig_type=std_logic lab=GND}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=rstb}
C {devices/vsource.sym} 160 500 0 0 {name=Vrstb value="pwl(0 0 \{ti0\} 0 \{ti0+tr\} \{vdd\} \{tr0\} \{vdd\} \{tr0+tr\} 0 \{tn0\} 0 \{tn0+tr\} \{vdd\} \{tr0_2\} \{vdd\} \{tr0_2+tr\} 0 \{tn0_2\} 0 \{tn0_2+tr\} \{vdd\} \{tr0_3\} \{vdd\} \{tr0_3+tr\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 160 470 0 1 {name=l3 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 160 530 0 1 {name=l4 sig_type=std_logic lab=GND}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=th}
C {devices/vsource.sym} 320 500 0 0 {name=Vth value="pwl(0 \{vdd\} \{ti1\} \{vdd\} \{ti1+tr\} 0 \{tp0\} 0 \{tp0+tr\} \{vdd\} \{ti1_2\} \{vdd\} \{ti1_2+tr\} 0 \{tp0_2\} 0 \{tp0_2+tr\} \{vdd\} \{ti1_3\} \{vdd\} \{ti1_3+tr\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 320 470 0 1 {name=l5 sig_type=std_logic lab=th}
C {devices/lab_pin.sym} 320 530 0 1 {name=l6 sig_type=std_logic lab=GND}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=thb}
C {devices/vsource.sym} 480 500 0 0 {name=Vthb value="pwl(0 0 \{ti1\} 0 \{ti1+tr\} \{vdd\} \{tp0\} \{vdd\} \{tp0+tr\} 0 \{ti1_2\} 0 \{ti1_2+tr\} \{vdd\} \{tp0_2\} \{vdd\} \{tp0_2+tr\} 0 \{ti1_3\} 0 \{ti1_3+tr\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 480 470 0 1 {name=l7 sig_type=std_logic lab=thb}
C {devices/lab_pin.sym} 480 530 0 1 {name=l8 sig_type=std_logic lab=GND}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=sel}
C {devices/vsource.sym} 640 500 0 0 {name=Vsel value="pwl(0 0 \{tsel0\} 0 \{tsel0+tr\} \{vdd\} \{tsel1\} \{vdd\} \{tsel1+tr\} 0 \{tsel0_2\} 0 \{tsel0_2+tr\} \{vdd\} \{tsel1_2\} \{vdd\} \{tsel1_2+tr\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 640 470 0 1 {name=l9 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 640 530 0 1 {name=l10 sig_type=std_logic lab=GND}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=selb}
C {devices/vsource.sym} 800 500 0 0 {name=Vselb value="pwl(0 \{vdd\} \{tsel0\} \{vdd\} \{tsel0+tr\} 0 \{tsel1\} 0 \{tsel1+tr\} \{vdd\} \{tsel0_2\} \{vdd\} \{tsel0_2+tr\} 0 \{tsel1_2\} 0 \{tsel1_2+tr\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} 800 470 0 1 {name=l11 sig_type=std_logic lab=selb}
C {devices/lab_pin.sym} 800 530 0 1 {name=l12 sig_type=std_logic lab=GND}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=pch}
C {devices/vsource.sym} 960 500 0 0 {name=Vpch value="pwl(0 0 \{ts0\} 0 \{ts0+tr\} \{vdd\} \{ts0+tpch\} \{vdd\} \{ts0+tpch+tr\} 0 \{ts0_2\} 0 \{ts0_2+tr\} \{vdd\} \{ts0_2+tpch\} \{vdd\} \{ts0_2+tpch+tr\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 960 470 0 1 {name=l13 sig_type=std_logic lab=pch}
C {devices/lab_pin.sym} 960 530 0 1 {name=l14 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} -200 700 0 0 {name=FRAME only_toplevel=false value="
* edges, gaps and phase lengths
.param tr=5n tg=50n tpre=2u trc=3u tpch=200n tslot=4u
* edge times of the first frame
.param ti0=\{tpre\}
.param ti1=\{ti0+theta\}
.param tr0=\{ti1+tr+tg\}
.param ts0=\{ti1+trc\}
.param tsel0=\{ts0+tpch+tr+tg\}
.param tp0=\{ts0+tslot\}
.param tsel1=\{tp0-tg-tr\}
.param tn0=\{tp0+tpre\}
* the second frame, from the first one's next integration
.param ti1_2=\{tn0+theta\}
.param tr0_2=\{ti1_2+tr+tg\}
.param ts0_2=\{ti1_2+trc\}
.param tsel0_2=\{ts0_2+tpch+tr+tg\}
.param tp0_2=\{ts0_2+stretch*tslot\}
.param tsel1_2=\{tp0_2-tg-tr\}
.param tn0_2=\{tp0_2+tpre\}
* the third integration, ending as reset closes
.param ti1_3=\{tn0_2+theta\}
.param tr0_3=\{ti1_3+tr+tg\}
"}
