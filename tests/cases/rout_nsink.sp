* ota_nsink output resistance at C: device figures for the hand formula and the ac reading
.lib cornerMOShv.lib mos_tt
.include NETLIST
Vdd vdd 0 3.3
Iref vdd nbias 0.25u
Vncas ncas 0 1.0
Iinjb vdd dp 0.3u
Iinjc vdd dn 0.3u
Vpd vdd pd 1.0
Vout out 0 dc 1.4 ac 1
x1 nbias ncas na pd dp out dn 0 ota_nsink
.control
op
let gm_c = @n.x1.xmcc1.nsg13_hv_nmos[gm] + @n.x1.xmcc2.nsg13_hv_nmos[gm] + @n.x1.xmcc3.nsg13_hv_nmos[gm] + @n.x1.xmcc4.nsg13_hv_nmos[gm]
let gmb_c = @n.x1.xmcc1.nsg13_hv_nmos[gmb] + @n.x1.xmcc2.nsg13_hv_nmos[gmb] + @n.x1.xmcc3.nsg13_hv_nmos[gmb] + @n.x1.xmcc4.nsg13_hv_nmos[gmb]
let gds_c = @n.x1.xmcc1.nsg13_hv_nmos[gds] + @n.x1.xmcc2.nsg13_hv_nmos[gds] + @n.x1.xmcc3.nsg13_hv_nmos[gds] + @n.x1.xmcc4.nsg13_hv_nmos[gds]
let gds_u = @n.x1.xmc1.nsg13_hv_nmos[gds] + @n.x1.xmc2.nsg13_hv_nmos[gds] + @n.x1.xmc3.nsg13_hv_nmos[gds] + @n.x1.xmc4.nsg13_hv_nmos[gds]
print gm_c gmb_c gds_c gds_u
ac lin 1 1 1
let rout = 1 / real(-i(Vout))
print rout
.endc
.end
