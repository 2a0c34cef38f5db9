* channel for the bus bench: sel closes the bus through 20 kohm onto a level set by the photocurrent

.model swn_bus sw vt={vdd/2} vh=0 ron=1 roff=1e12

* 1.5 V in the dark, 14 V per volt that in falls, and int 16 V per volt, so
* k_top is 2.421875 and the level there 0.14375 V. ibias needs a path to vss,
* because a current into an open node stops ngspice.
.subckt bdi_channel in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd vss
B1 level vss v = 1.5 - 14 * (0.5 - v(in, vss))
R0 ibias vss 1meg
B0 int vss v = 2.8 - 16 * (0.5 - v(in, vss))
S1 bus mid sel vss swn_bus
R1 mid level 20k
S2 bus vss pch vss swn_bus
.ends
