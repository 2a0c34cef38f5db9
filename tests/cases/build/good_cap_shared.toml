# Three capacitors sharing one array, with a ptap ring
name = "good_cap_shared"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "5u"
l = "6u"

[array]
pattern = "ABCBA/ABCBA"
dummies = 1
dummy_ring = "full"

[ring]
type = "ptap"
ptap = "vss"

[nets]
bottom = "vss"

[nets.A]
top = "ca"
units = 4

[nets.B]
top = "cb"
units = 4

[nets.C]
top = "cc"
units = 2
