# A ptap ring on another net than the bottom plates
name = "bad_cap_ring_net"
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
type = "ptap"
ptap = "gnd2"

[nets]
bottom = "vss"

[nets.A]
top = "ca"
units = 4
