* inject: the channel as a conductance at in about vref, 116.548 uS: g rd = 46.619, so g rd / (1 + g rd) = 0.979 at 400 kohm

* 62.5 nA leaves int for in at in = vref, so the dark level is vref. int
* integrates the current on 1.5 pF and returns to vrst through 1 kohm while
* rst is high. og sits at 1.2 V.
.subckt bdi_channel in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd vss
Binj int in i = 62.5n + 116.547619u * (v(vref, vss) - v(in, vss))
Cint int vss 1.5p
Brst int vrst i = 1m * v(int, vrst) * v(rst, vss) / v(vdd, vss)
Vog og vss 1.2

* loads of ibias and the bus
Rbias ibias vss 2meg
Rbus bus vss 10meg
.ends
