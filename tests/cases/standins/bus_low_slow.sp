* channel for the bus bench: the select path's resistance grows as the level falls

.model swn_bus sw vt={vdd/2} vh=0 ron=1 roff=1e12

* 20 kohm in the dark, 875 kohm more per volt that in falls, so 107.5 kohm at 2.5 iph
.subckt bdi_channel in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd vss
B1 level vss v = 1.5 - 14 * (0.5 - v(in, vss))
R0 ibias vss 1meg
S1 bus mid sel vss swn_bus
B2 mid level i = v(mid, level) / (20k + 875k * (0.5 - v(in, vss)))
S2 bus vss pch vss swn_bus
.ends
