* power stand-in: the detector current runs past int, so int does not fall
.subckt bdi_channel in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd vss
* hold in at vref and sense the detector current
Ein in sense vref vss 1
Vsense sense vss 0
Fdet vrst vss Vsense -1

* static draw and the ibias input
Istatic vdd vss 2.61u
Rbias ibias vss 1Meg

* reset and track switches of 10 kohm, closed above half vdd
Breset vrst int I = 0.5 * (1 + tanh((v(rst) - {vdd/2}) / 0.05)) * (v(vrst) - v(int)) / 1e4
Btrack int hold I = 0.5 * (1 + tanh((v(th) - {vdd/2}) / 0.05)) * (v(int) - v(hold)) / 1e4
Cint int vss 1p
Chold hold vss 0.5p

* follower 0.2 V under hold, fed from vdd, and the precharge
Bfollow vdd bus I = 0.5 * (1 + tanh((v(sel) - {vdd/2}) / 0.05)) * (v(hold) - 0.2 - v(bus)) / 1e4
Bprecharge bus vss I = 0.5 * (1 + tanh((v(pch) - {vdd/2}) / 0.05)) * v(bus) / 1e3
Rbus bus vss 1T
.ends
