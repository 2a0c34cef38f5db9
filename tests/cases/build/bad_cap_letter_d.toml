# A letter that is no capacitor
name = "bad_cap_letter_d"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "5u"
l = "6u"

[array]
pattern = "ADA/ADA"
dummies = 1
dummy_ring = "full"

[ring]
type = "none"

[nets]
bottom = "vss"

[nets.A]
top = "ca"
units = 4
