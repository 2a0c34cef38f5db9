* ota_pload output resistance at B: device figures for the hand formula and the ac reading
.lib cornerMOShv.lib mos_tt
.include NETLIST
Vdd vdd 0 3.3
Iref pd 0 0.2u
Vpcas vdd pcas 1.0
Vout out 0 dc 1.4 ac 1
x1 pd pcas pa out pb vdd 0 ota_pload
.control
op
let gm_c = @n.x1.xmbc1.nsg13_hv_pmos[gm] + @n.x1.xmbc2.nsg13_hv_pmos[gm]
let gmb_c = @n.x1.xmbc1.nsg13_hv_pmos[gmb] + @n.x1.xmbc2.nsg13_hv_pmos[gmb]
let gds_c = @n.x1.xmbc1.nsg13_hv_pmos[gds] + @n.x1.xmbc2.nsg13_hv_pmos[gds]
let gds_u = @n.x1.xmb1.nsg13_hv_pmos[gds] + @n.x1.xmb2.nsg13_hv_pmos[gds]
print gm_c gmb_c gds_c gds_u
ac lin 1 1 1
let rout = -1 / real(i(Vout))
print rout
.endc
.end
