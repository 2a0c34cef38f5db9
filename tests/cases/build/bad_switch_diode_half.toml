# A switch with a half dummy cannot be a diode
name = "bad_switch_diode_half"
primitive = "switch"

[device]
type = "sg13_hv_pmos"
w = "1u"
l = "0.5u"

[array]
dummies = 1

[half_dummy]
side = "drain"
gate = "ck"

[ring]
type = "ntap"
ntap = "vdd"

[nets]
gate = "sd"
drain = "sd"
source = "sv"
bulk = "vdd"
dummy = "vdd"
