# An unknown dummy ring
name = "bad_cap_dummy_ring"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "5u"
l = "6u"

[array]
pattern = "AA/AA"
dummies = 1
dummy_ring = "half"

[ring]
type = "none"

[nets]
bottom = "vss"

[nets.A]
top = "ca"
units = 4
