# A unit whose top-plate pad is narrower than TopMetal1 width
name = "bad_cap_w_pad"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "2.35u"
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
