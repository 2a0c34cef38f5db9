v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname stretch=@stretch"
template="name=x1 stretch=1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=rst dir=out}
T {rst} 55 -64 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=rstb dir=out}
T {rstb} 55 -44 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=th dir=out}
T {th} 55 -24 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=thb dir=out}
T {thb} 55 -4 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=sel dir=out}
T {sel} 55 16 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=selb dir=out}
T {selb} 55 36 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=pch dir=out}
T {pch} 55 56 0 1 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.2 0.2 {}
T {stretch=@stretch} -60 100 0 0 0.2 0.2 {}
