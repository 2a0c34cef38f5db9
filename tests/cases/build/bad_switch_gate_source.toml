# Gate on the source
name = "bad_switch_gate_source"
primitive = "switch"

[device]
type = "sg13_hv_nmos"
w = "1u"
l = "0.5u"

[array]
dummies = 1

[ring]
type = "ptap"
ptap = "vss"

[nets]
gate = "s"
drain = "d"
source = "s"
bulk = "vss"
dummy = "vss"
