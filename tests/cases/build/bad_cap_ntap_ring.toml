# An ntap ring around capacitors
name = "bad_cap_ntap_ring"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "5u"
l = "6u"

[array]
pattern = "AA/AA"
dummies = 1
dummy_ring = "full"

[ring]
type = "ntap"
ntap = "vdd"

[nets]
bottom = "vss"

[nets.A]
top = "ca"
units = 4
