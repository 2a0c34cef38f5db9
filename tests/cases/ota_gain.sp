* OTA open-loop gain at 10 Hz with the device figures of its hand calculation
.lib cornerMOShv.lib mos_tt
.include SPICEDIR/ota.spice
.include SPICEDIR/m_fsink.spice
.temp 27
.option itl1=500 itl6=500 vntol=1e-10 reltol=1e-6

* supply
Vdd vdd 0 3.3

* open loop as in tb_ota, the output closing on inn through 1 MH for the op only
x1 inp inn ibias 0 0 0 0 vdd vdd vdd vdd vdd 0 out fbias vdd 0 ota
x2 fbias fo 0 m_fsink
Ibias vdd ibias 0.25u
Vref inp 0 dc 0.525 ac 1
Vfo fo 0 1.0
Eout et 0 out 0 1
Vsh et es 0.675
Lf es inn 1e6
Cf inn 0 1

.control
op

* The B side (inn) folds into the C sinks, whose cascodes drive out, and the A
* side reaches out through ota_pload's mirror. Each side carries half of the
* pair's signal current and the mirror adds both halves at out, so the output
* current is gm v_id with the gm of one side. The B side's four units are taken.
let gm_side = @n.x1.x1.xmb1.nsg13_hv_pmos[gm] + @n.x1.x1.xmb2.nsg13_hv_pmos[gm] + @n.x1.x1.xmb3.nsg13_hv_pmos[gm] + @n.x1.x1.xmb4.nsg13_hv_pmos[gm]
let gm_other = @n.x1.x1.xma1.nsg13_hv_pmos[gm] + @n.x1.x1.xma2.nsg13_hv_pmos[gm] + @n.x1.x1.xma3.nsg13_hv_pmos[gm] + @n.x1.x1.xma4.nsg13_hv_pmos[gm]
print gm_side gm_other

* The B side's drains sit on dn with the C units, so their gds loads the C
* cascodes' sources as much as the units' own.
let gds_pair = @n.x1.x1.xmb1.nsg13_hv_pmos[gds] + @n.x1.x1.xmb2.nsg13_hv_pmos[gds] + @n.x1.x1.xmb3.nsg13_hv_pmos[gds] + @n.x1.x1.xmb4.nsg13_hv_pmos[gds]
print gds_pair

* sum the four C cascodes and units of ota_nsink
let gm_nc = @n.x1.x2.xmcc1.nsg13_hv_nmos[gm] + @n.x1.x2.xmcc2.nsg13_hv_nmos[gm] + @n.x1.x2.xmcc3.nsg13_hv_nmos[gm] + @n.x1.x2.xmcc4.nsg13_hv_nmos[gm]
let gmb_nc = @n.x1.x2.xmcc1.nsg13_hv_nmos[gmb] + @n.x1.x2.xmcc2.nsg13_hv_nmos[gmb] + @n.x1.x2.xmcc3.nsg13_hv_nmos[gmb] + @n.x1.x2.xmcc4.nsg13_hv_nmos[gmb]
let gds_nc = @n.x1.x2.xmcc1.nsg13_hv_nmos[gds] + @n.x1.x2.xmcc2.nsg13_hv_nmos[gds] + @n.x1.x2.xmcc3.nsg13_hv_nmos[gds] + @n.x1.x2.xmcc4.nsg13_hv_nmos[gds]
let gds_nu = @n.x1.x2.xmc1.nsg13_hv_nmos[gds] + @n.x1.x2.xmc2.nsg13_hv_nmos[gds] + @n.x1.x2.xmc3.nsg13_hv_nmos[gds] + @n.x1.x2.xmc4.nsg13_hv_nmos[gds]
print gm_nc gmb_nc gds_nc gds_nu

* sum the two B cascodes and units of ota_pload
let gm_pc = @n.x1.x3.xmbc1.nsg13_hv_pmos[gm] + @n.x1.x3.xmbc2.nsg13_hv_pmos[gm]
let gmb_pc = @n.x1.x3.xmbc1.nsg13_hv_pmos[gmb] + @n.x1.x3.xmbc2.nsg13_hv_pmos[gmb]
let gds_pc = @n.x1.x3.xmbc1.nsg13_hv_pmos[gds] + @n.x1.x3.xmbc2.nsg13_hv_pmos[gds]
let gds_pu = @n.x1.x3.xmb1.nsg13_hv_pmos[gds] + @n.x1.x3.xmb2.nsg13_hv_pmos[gds]
print gm_pc gmb_pc gds_pc gds_pu

* read the open-loop gain at 10 Hz
ac dec 10 1 1k
meas ac m_gain find vdb(out) at=10
let gain_db = m_gain
print gain_db

.endc
.end
