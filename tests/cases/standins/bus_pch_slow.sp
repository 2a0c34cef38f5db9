* channel for the bus bench: 100 kohm in the precharge path, so pch leaves the bus well above vss

.model swn_bus sw vt={vdd/2} vh=0 ron=1 roff=1e12

.subckt bdi_channel in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd vss
B1 level vss v = 1.5 - 14 * (0.5 - v(in, vss))
R0 ibias vss 1meg
B0 int vss v = 2.8 - 16 * (0.5 - v(in, vss))
S1 bus mid sel vss swn_bus
R1 mid level 20k
S2 bus slow pch vss swn_bus
R2 slow vss 100k
.ends
