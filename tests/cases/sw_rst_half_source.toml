# sw_rst described with its half dummy on the source (vrst), where none is built
name = "sw_rst"
primitive = "switch"

[device]
type = "sg13_hv_pmos"
w = "1u"
l = "0.5u"

[array]
dummies = 1

[half_dummy]
side = "source"
gate = "rst"

[ring]
type = "ntap"
ntap = "vdd"

[nets]
gate = "rstb"
drain = "int"
source = "vrst"
bulk = "vdd"
dummy = "vdd"
