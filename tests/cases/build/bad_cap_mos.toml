# A MOS device in a capacitor array
name = "bad_cap_mos"
primitive = "caparray"

[device]
type = "sg13_hv_nmos"
w = "2.4u"
l = "6u"

[array]
pattern = "AA/AA"
dummies = 1
dummy_ring = "full"

[ring]
type = "none"

[nets]
bottom = "vss"

[nets.A]
top = "ca"
units = 4
