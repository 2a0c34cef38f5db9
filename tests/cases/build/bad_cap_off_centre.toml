# B off A's centroid
name = "bad_cap_off_centre"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "5u"
l = "6u"

[array]
pattern = "AAB/AAB"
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
top = "cb"
units = 2
