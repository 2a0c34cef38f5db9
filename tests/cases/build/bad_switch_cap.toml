# A capacitor as a switch
name = "bad_switch_cap"
primitive = "switch"

[device]
type = "cap_cmim"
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
source = "s"
bulk = "vss"
dummy = "vss"
