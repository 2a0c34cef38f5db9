* Study (second review of the plan, case 2): the channel's NMOS source follower
* at the low end of the integrator swing. Not the channel's follower: no
* follower is sized yet; this one is W/L = 4u/1u with a 1 uA sink (a 2u/4u
* mirror). It shows how far the bus follows int as int falls to 0.7 V.
* Run (one corner): copy the kit's libs.tech/ngspice/.spiceinit beside this
* deck, PDK=ihp-sg13g2, `ngspice -b follower_low_end.sp`; for ss_hot and
* ff_cold change the .lib section, .temp and Vdd (mos_ss 125 3.0; mos_ff -40 3.6).
.lib cornerMOShv.lib mos_tt
.temp 27
Vdd vdd 0 3.3
Vin int 0 1.5
XMf vdd int bus 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Iref vdd nref 1u
XMr nref nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
XMs bus nref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
.control
dc Vin 0.4 2.9 0.01
let isink = -i(Vdd) - 1u
meas dc vout07 find v(bus) at=0.7
meas dc vout075 find v(bus) at=0.75
meas dc vout088 find v(bus) at=0.88
meas dc vout238 find v(bus) at=2.38
meas dc isink07 find isink at=0.7
meas dc isink088 find isink at=0.88
meas dc isink238 find isink at=2.38
.endc
.end
