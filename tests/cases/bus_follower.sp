* follower and select switch at the bus bench's dark level, with the device figures of the settling hand calculation
.lib cornerMOShv.lib mos_tt
.include SPICEDIR/ota.spice
.include SPICEDIR/m_fol.spice
.include SPICEDIR/m_fsink.spice
.include SPICEDIR/sw_sel.spice
.temp 27
.option itl1=500 itl6=500
.csparam level=LEVEL

* supply, and the OTA for its fbias output
Vdd vdd 0 3.3
Ibias vdd ibias 0.25u
Vref vref 0 0.525
Vout out 0 1.0
x1 vref vref ibias 0 0 0 0 vdd vdd vdd vdd vdd 0 out fbias vdd 0 ota

* follower, its sink and the select switch closed onto the bus
Vhold hold 0 2.4
x2 hold vdd fo 0 m_fol
x3 fbias fo 0 m_fsink
x4 vdd bus fo 0 sw_sel
Ibus 0 bus dc 0 ac 0

.control
* find the hold level that puts fo, and so the settled bus, at the level
dc Vhold 1.5 3.2 1m
meas dc hold_v when v(fo) = level
alter Vhold dc = hold_v
op

let fo_v = v(fo)
let id_fol = @n.x2.xma1.nsg13_hv_nmos[ids]
let gm_fol = @n.x2.xma1.nsg13_hv_nmos[gm]
let gmb_fol = @n.x2.xma1.nsg13_hv_nmos[gmb]
let gds_fol = @n.x2.xma1.nsg13_hv_nmos[gds]
let gds_sink = @n.x3.xma1.nsg13_hv_nmos[gds]
print fo_v id_fol gm_fol gmb_fol gds_fol gds_sink

* read the switch's on-resistance and the conductance at fo with 1 A of ac into the bus
alter Ibus acmag = 1
ac lin 1 1 1
let r_sel = real(v(bus) - v(fo))
let g_fo = 1 / real(v(fo))
print r_sel g_fo
.endc
.end
