* hold stand-in: as hold_tracked.sp with a track switch of 7.63 kohm, whose lag at k_top is just past 0.73 mV
.subckt bdi_channel in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd vss
* hold in at vref and sense the detector current
Ein in sense vref vss 1
Vsense sense vss 0
Fdet int vss Vsense -1

* static draw and the ibias input
Istatic vdd vss 2.61u
Rbias ibias vss 1Meg

* reset switch of 10 kohm and track switch of 7.63 kohm, closed above half vdd
Breset vrst int I = 0.5 * (1 + tanh((v(rst) - {vdd/2}) / 0.05)) * (v(vrst) - v(int)) / 1e4
Btrack int hold I = 0.5 * (1 + tanh((v(th) - {vdd/2}) / 0.05)) * (v(int) - v(hold)) / 7.63e3
Cint int vss 1p
Chold hold vss 0.5p

* th, clipped at half vdd, couples 1 fF onto hold, so hold drops 3.29 mV as th opens
Bclip clip vss V = min(v(th), {vdd/2})
Ckick clip hold 1f
Rbus bus vss 1T
.ends
