# Three sides of unequal counts: A 2, B 2, C 3.
name = "good_mirror_nmos"
primitive = "mirror"

[device]
type = "sg13_hv_nmos"
w = "2u"
l = "2u"

[cascode]
w = "2u"
l = "0.5u"

[array]
pattern = "CBACABC"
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

[nets.C]
mid = "nc"
out = "outc"
