# Cascode length below the nmosHV minimum of 0.45u.
name = "bad_mirror_cascode_l"
primitive = "mirror"

[device]
type = "sg13_hv_nmos"
w = "2u"
l = "2u"

[cascode]
w = "2u"
l = "0.3u"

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
