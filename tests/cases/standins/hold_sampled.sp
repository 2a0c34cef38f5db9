* hold stand-in: int integrates alone, and hold samples it after th falls without a preset (finding L5)
.subckt bdi_channel in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd vss
* hold in at vref and draw the detector current from int while th is high
Ein in sense vref vss 1
Vsense sense vss 0
Bdet int vss I = -i(Vsense) * 0.5 * (1 + tanh((v(th) - {vdd/2}) / 0.05))

* static draw and the ibias input
Istatic vdd vss 2.61u
Rbias ibias vss 1Meg

* reset of 10 kohm, and a sample switch of 10 kohm closed while th and rst are both low
Breset vrst int I = 0.5 * (1 + tanh((v(rst) - {vdd/2}) / 0.05)) * (v(vrst) - v(int)) / 1e4
Bsample int hold I = 0.25 * (1 + tanh(({vdd/2} - v(th)) / 0.05)) * (1 + tanh(({vdd/2} - v(rst)) / 0.05)) * (v(int) - v(hold)) / 1e4
Cint int vss 1p
Chold hold vss 0.5p

* hold starts at vrst
Rhold hold vrst 1T
Rbus bus vss 1T
.ends
