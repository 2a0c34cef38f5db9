* channel for the bus bench: the select path's resistance grows as the level falls

.model swn_bus sw vt={vdd/2} vh=0 ron=1 roff=1e12

* 20 kohm in the dark, 820 kohm more per volt that in falls, so 99.4375 kohm at k_top
.subckt bdi_channel in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd vss
B1 level vss v = 1.5 - 14 * (0.5 - v(in, vss))
R0 ibias vss 1meg
B0 int vss v = 2.8 - 16 * (0.5 - v(in, vss))
S1 bus mid sel vss swn_bus
B2 mid level i = v(mid, level) / (20k + 820k * (0.5 - v(in, vss)))
S2 bus vss pch vss swn_bus
.ends
