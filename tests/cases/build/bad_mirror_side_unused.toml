# Side E is declared but has no units in the pattern.
name = "bad_mirror_side_unused"
primitive = "mirror"

[device]
type = "sg13_hv_nmos"
w = "2u"
l = "2u"

[cascode]
w = "2u"
l = "0.5u"

[array]
pattern = "BAB"
dummies = 1

[ring]
type = "ptap"
ptap = "vss"

[nets]
gate = "nbias"
cascode_gate = "ncas"
rail = "vss"
bulk = "vss"
dummy = "vss"

[nets.A]
mid = "na"
out = "nbias"

[nets.B]
mid = "nb"
out = "outb"

[nets.E]
mid = "ne"
out = "oute"
