# good_cap_shared with B and C swapped in its description
name = "good_cap_shared"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "5u"
l = "6u"

[array]
pattern = "ACBCA/ACBCA"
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
units = 2

[nets.C]
top = "cc"
units = 4
