* integ: the channel as an ideal integrator. in is held at vref, less integ_g times the square of its
* current, and int falls from vrst by integ_a u + integ_b u^2 + integ_c max(u - integ_uk, 0)^2, where u is
* the charge out of in since rst fell, in pC. Each integ_*.sp sets the five parameters.

.subckt bdi_channel in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd vss
Vs drive in 0
Bin drive vss v = v(vref, vss) - integ_g * i(Vs) * i(Vs)

* count the charge on 1 pF, shorted while rst is high
Fq vss acc Vs 1
Cq acc vss 1p
Sq acc vss rst vss integ_reset
.model integ_reset sw vt={vdd/2} vh=0 ron=1 roff=1e15

Bint int vss v = v(vrst, vss) - integ_a * v(acc, vss) - integ_b * v(acc, vss) * v(acc, vss)
+ - integ_c * max(v(acc, vss) - integ_uk, 0) * max(v(acc, vss) - integ_uk, 0)

* give ibias and bus a DC path
Ribias ibias vss 1meg
Rbus bus vss 1g
.ends
