# PMOS switch with its half dummy on the drain
name = "good_switch_half"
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
gate = "ckb"
drain = "sd"
source = "sv"
bulk = "vdd"
dummy = "vdd"
