# Two capacitors in one array, A split about B
name = "capacitance_aba"
primitive = "caparray"

[device]
type = "cap_cmim"
w = "6u"
l = "5u"

[array]
pattern = "ABA/ABA"
dummies = 1
dummy_ring = "full"

[ring]
type = "none"

[nets]
bottom = "vss"

[nets.A]
top = "ta"
units = 4

[nets.B]
top = "tb"
units = 2
