# Half dummy on the gate
name = "bad_switch_half_side"
primitive = "switch"

[device]
type = "sg13_hv_nmos"
w = "1u"
l = "0.5u"

[array]
dummies = 1

[half_dummy]
side = "gate"
gate = "ck"

[ring]
type = "ptap"
ptap = "vss"

[nets]
gate = "ckb"
drain = "sd"
source = "sv"
bulk = "vss"
dummy = "vss"
