# Two capacitors, dummy rows only
name = "good_cap_rows"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "5u"
l = "6u"

[array]
pattern = "ABA/ABA"
dummies = 1
dummy_ring = "rows"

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
