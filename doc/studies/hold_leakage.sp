Leakage onto the held level
* The devices on hold as the extraction gives them: sw_thn and sw_thp open,
* each with its half dummy, int at vrst = 2.8 V and hold forced to the held
* level of the switch bench. The deck prints the current into hold and its
* parts in pA, first at the low level and then at the high level.
* To run one corner, copy the kit's libs.tech/ngspice/.spiceinit beside this
* deck and run `PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b hold_leakage.sp`.
* For another corner change the .lib section, .temp, Vdd and Vthb (ss_hot
* mos_ss 125 3.0, ff_cold mos_ff -40 3.6, sf and fs 27 3.3, ss_cold mos_ss -40
* 3.0, ff_hot mos_ff 125 3.0, ff_hot_hv mos_ff 125 3.6).

* Set the corner
.lib cornerMOShv.lib mos_tt
.temp 27
Vdd vdd 0 3.3
Vthb thb 0 3.3

* Open the gate
Vth th 0 0
Vint int 0 2.8
Vhold hold 0 0.898

* Place the devices on hold, with the extracted geometry
XMn hold th int 0 sg13_hv_nmos w=1u l=0.45u ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0
XMnd hold thb hold 0 sg13_hv_nmos w=0.5u l=0.45u ad=0.17p pd=1.68u as=0.7427p ps=9.61u pre_layout=0
XMp hold thb int vdd sg13_hv_pmos w=1u l=0.45u ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0
XMpd hold th hold vdd sg13_hv_pmos w=0.5u l=0.45u ad=0.17p pd=1.68u as=0.7427p ps=9.61u pre_layout=0

.control
set num_threads=1
save i(Vhold)
+ @n.xmn.nsg13_hv_nmos[ids] @n.xmn.nsg13_hv_nmos[ijs]
+ @n.xmnd.nsg13_hv_nmos[ijd] @n.xmnd.nsg13_hv_nmos[ijs]
+ @n.xmp.nsg13_hv_pmos[ids] @n.xmp.nsg13_hv_pmos[ijd] @n.xmp.nsg13_hv_pmos[ijdgat] @n.xmp.nsg13_hv_pmos[igidl]
+ @n.xmpd.nsg13_hv_pmos[ijd] @n.xmpd.nsg13_hv_pmos[ijs] @n.xmpd.nsg13_hv_pmos[ijdgat] @n.xmpd.nsg13_hv_pmos[ijsgat]

* Read both held levels
foreach level 0.898 2.384
  alter Vhold dc = $level
  op
  echo held level $level V

  * Split the current into hold
  * Hold stays under int, so it is the drain of sw_thp and the source of sw_thn.
  let leak_pa = i(Vhold) * 1e12
  let pjunction_pa = -(@n.xmp.nsg13_hv_pmos[ijd] + @n.xmpd.nsg13_hv_pmos[ijd] + @n.xmpd.nsg13_hv_pmos[ijs]) * 1e12
  let pgate_edge_pa = -(@n.xmp.nsg13_hv_pmos[ijdgat] + @n.xmpd.nsg13_hv_pmos[ijdgat] + @n.xmpd.nsg13_hv_pmos[ijsgat]) * 1e12
  let gidl_pa = @n.xmp.nsg13_hv_pmos[igidl] * 1e12
  let subthreshold_pa = (@n.xmp.nsg13_hv_pmos[ids] + @n.xmn.nsg13_hv_nmos[ids]) * 1e12
  let njunction_pa = (@n.xmn.nsg13_hv_nmos[ijs] + @n.xmnd.nsg13_hv_nmos[ijd] + @n.xmnd.nsg13_hv_nmos[ijs]) * 1e12
  print leak_pa pjunction_pa pgate_edge_pa gidl_pa subthreshold_pa njunction_pa
end
.endc

.end
