# Three capacitors in apart columns
name = "bad_cap_three_split"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "5u"
l = "6u"

[array]
pattern = "ABCACBA"
dummies = 1
dummy_ring = "full"

[ring]
type = "none"

[nets]
bottom = "vss"

[nets.A]
top = "ca"
units = 3

[nets.B]
top = "cb"
units = 2

[nets.C]
top = "cc"
units = 2
