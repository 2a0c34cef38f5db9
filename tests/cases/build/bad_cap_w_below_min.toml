# Unit under the PCell minimum
name = "bad_cap_w_below_min"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "1.1u"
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
