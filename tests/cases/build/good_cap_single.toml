# One capacitor, the narrowest unit whose top-plate pad meets TopMetal1 width
name = "good_cap_single"
primitive = "caparray"

[device]
type = "cap_cmim"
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
