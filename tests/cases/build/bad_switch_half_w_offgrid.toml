# Half of w off the grid
name = "bad_switch_half_w_offgrid"
primitive = "switch"

[device]
type = "sg13_hv_nmos"
w = "1.005u"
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
