# Lone NMOS device
name = "good_switch_lone"
primitive = "switch"

[device]
type = "sg13_hv_nmos"
w = "2u"
l = "0.5u"

[array]
dummies = 1

[ring]
type = "ptap"
ptap = "vss"

[nets]
gate = "g"
drain = "d"
source = "s"
bulk = "vss"
dummy = "vss"
