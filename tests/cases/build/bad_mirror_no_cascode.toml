# The [cascode] table is missing.
name = "bad_mirror_no_cascode"
primitive = "mirror"

[device]
type = "sg13_hv_nmos"
w = "2u"
l = "2u"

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
