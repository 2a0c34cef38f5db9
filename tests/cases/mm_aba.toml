# Description for the geometry-check tests (tests/test_checks.py): the layout is
# drawn at test time by tests/cases/pairdraw.py; this file says what was meant.
# A has 2 units, B has 1.
name = "mm_aba"
primitive = "mirror"

[device]
type = "sg13_hv_nmos"
w = "2u"
l = "1u"

[cascode]
w = "2u"
l = "0.5u"

[array]
pattern = "ABA"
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
