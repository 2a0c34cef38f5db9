v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 -80 220 80 220 {}
L 4 -80 -220 -80 220 {}
L 4 80 -220 80 220 {}
L 4 -100 -200 -80 -200 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=in dir=inout}
T {in} -75 -204 0 0 0.2 0.2 {}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=vref dir=in}
T {vref} -75 -184 0 0 0.2 0.2 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=vrst dir=inout}
T {vrst} -75 -164 0 0 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=rst dir=in}
T {rst} -75 -144 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=rstb dir=in}
T {rstb} -75 -124 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=th dir=in}
T {th} -75 -104 0 0 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=thb dir=in}
T {thb} -75 -84 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=sel dir=in}
T {sel} -75 -64 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=selb dir=in}
T {selb} -75 -44 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pch dir=in}
T {pch} -75 -24 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=d0 dir=in}
T {d0} -75 -4 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=d1 dir=in}
T {d1} -75 16 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=d2 dir=in}
T {d2} -75 36 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=d3 dir=in}
T {d3} -75 56 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=d4 dir=in}
T {d4} -75 76 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=d0b dir=in}
T {d0b} -75 96 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=d1b dir=in}
T {d1b} -75 116 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=d2b dir=in}
T {d2b} -75 136 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=d3b dir=in}
T {d3b} -75 156 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=d4b dir=in}
T {d4b} -75 176 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=ibias dir=in}
T {ibias} -75 196 0 0 0.2 0.2 {}
L 4 80 -200 100 -200 {}
B 5 97.5 -202.5 102.5 -197.5 {name=bus dir=out}
T {bus} 75 -204 0 1 0.2 0.2 {}
L 4 80 -180 100 -180 {}
B 5 97.5 -182.5 102.5 -177.5 {name=vdd dir=inout}
T {vdd} 75 -184 0 1 0.2 0.2 {}
L 4 80 -160 100 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=vss dir=inout}
T {vss} 75 -164 0 1 0.2 0.2 {}
T {@symname} -80 -240 0 0 0.25 0.25 {}
T {@name} -80 225 0 0 0.2 0.2 {}
