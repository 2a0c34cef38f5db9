# Half of w under the PCell minimum
name = "bad_switch_half_w_below_min"
primitive = "switch"

[device]
type = "sg13_hv_nmos"
w = "0.5u"
l = "0.5u"

[array]
dummies = 1

[half_dummy]
side = "drain"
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
