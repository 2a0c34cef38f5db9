# Drain and source on one net
name = "bad_switch_drain_is_source"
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
gate = "g"
drain = "d"
source = "d"
bulk = "vss"
dummy = "vss"
