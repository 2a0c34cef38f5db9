* transfer: the channel as an ideal integrator, hold and follower. in is held at vref. u is the charge out of
* in from rst's fall to th's, in pC, each edge counted by the clock's own ramp, so that hold freezes at th's
* 50 % point whatever the time step. int and hold both sit at vrst - transfer_a u - transfer_e u^2, and int
* is not reset again within the bench's one frame. sel closes the bus through 1 kohm onto
* transfer_v0 - transfer_g d - transfer_b d^2 - transfer_c max(d - transfer_dk, 0)^2, d = vrst - hold.
* Each transfer_*.sp sets the eight parameters.

.model transfer_switch sw vt={vdd/2} vh=0 ron=1 roff=1e15

.subckt bdi_channel in vref vrst rst rstb th thb sel selb pch d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b ibias bus vdd vss
Vs drive in 0
Bin drive vss v = v(vref, vss)

* count the charge on 1 pF while rst is low and th high
Bq vss acc i = i(Vs) * (1 - v(rst, vss) / v(vdd, vss)) * v(th, vss) / v(vdd, vss)
Cq acc vss 1p
Rq acc vss 1e15

Bint int vss v = v(vrst, vss) - transfer_a * v(acc, vss) - transfer_e * v(acc, vss) * v(acc, vss)
Bhold hold vss v = v(int, vss)
Bdrop drop vss v = v(vrst, vss) - v(hold, vss)
Blevel level vss v = transfer_v0 - transfer_g * v(drop, vss) - transfer_b * v(drop, vss) * v(drop, vss)
+ - transfer_c * max(v(drop, vss) - transfer_dk, 0) * max(v(drop, vss) - transfer_dk, 0)
S1 bus mid sel vss transfer_switch
R1 mid level 1k
S2 bus vss pch vss transfer_switch

* give ibias a DC path
Ribias ibias vss 1meg
.ends
