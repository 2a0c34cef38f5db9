# Tap bars on a switch
name = "bad_switch_bars"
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
bars = 2

[nets]
gate = "g"
drain = "d"
source = "s"
bulk = "vss"
dummy = "vss"
