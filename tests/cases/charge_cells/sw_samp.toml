name = "sw_samp"
primitive = "switch"
[device]
type = "sg13_hv_nmos"
w = "1u"
l = "0.45u"
[array]
dummies = 1
[half_dummy]
side = "drain"
gate = "sampb"
[ring]
type = "ptap"
ptap = "gnd"
[nets]
gate = "samp"
drain = "int"
source = "vin"
bulk = "gnd"
dummy = "gnd"
