* inject: the channel of inject_channel_979.sp, whose current also falls by 1.19 pF times int's slope

* in then moves by tau = 1.19 pF / (g + 1/rd) = 10 ns times int's slope
.subckt bdi_channel in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd vss
Binj int in i = 62.5n + 116.547619u * (v(vref, vss) - v(in, vss))
Cint int vss 1.5p
Brst int vrst i = 1m * v(int, vrst) * v(rst, vss) / v(vdd, vss)
Vog og vss 1.2

* int's slope through 1 pF, times 1.19047619
Eint copy vss int vss 1
Cslope copy sense 1p
Vsense sense vss 0
Fslope int in Vsense 1.19047619

* loads of ibias and the bus
Rbias ibias vss 2meg
Rbus bus vss 10meg
.ends
