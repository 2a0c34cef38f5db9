# NMOS switch with its half dummy on the source
name = "good_switch_half_source"
primitive = "switch"

[device]
type = "sg13_hv_nmos"
w = "0.6u"
l = "0.5u"

[array]
dummies = 1

[half_dummy]
side = "source"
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
