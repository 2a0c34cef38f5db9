# good_switch_half described with its dummy on the source
name = "good_switch_half"
primitive = "switch"

[device]
type = "sg13_hv_pmos"
w = "1u"
l = "0.5u"

[array]
dummies = 1

[half_dummy]
side = "source"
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
