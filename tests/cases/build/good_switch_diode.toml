# A lone diode: gate on the drain
name = "good_switch_diode"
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
gate = "d"
drain = "d"
source = "vss"
bulk = "vss"
dummy = "vss"
