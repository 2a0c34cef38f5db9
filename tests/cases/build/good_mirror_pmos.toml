# A PMOS mirror, A 2 units against B 1, in a double ring.
name = "good_mirror_pmos"
primitive = "mirror"

[device]
type = "sg13_hv_pmos"
w = "2u"
l = "2u"

[cascode]
w = "2u"
l = "0.5u"

[array]
pattern = "ABA"
dummies = 1

[ring]
type = "double"
ntap = "vdd"
ptap = "vss"

[nets]
gate = "pbias"
cascode_gate = "pcas"
rail = "vdd"
bulk = "vdd"
dummy = "vdd"

[nets.A]
mid = "pa"
out = "pbias"

[nets.B]
mid = "pb"
out = "outb"
