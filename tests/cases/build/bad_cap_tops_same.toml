# Two capacitors on one top net
name = "bad_cap_tops_same"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "5u"
l = "6u"

[array]
pattern = "ABA/ABA"
dummies = 1
dummy_ring = "full"

[ring]
type = "none"

[nets]
bottom = "vss"

[nets.A]
top = "ca"
units = 4

[nets.B]
top = "ca"
units = 2
