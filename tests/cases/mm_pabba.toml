# Description for the geometry-check tests (tests/test_checks.py): the layout is
# drawn at test time by tests/cases/pairdraw.py; this file says what was meant.
# A PMOS mirror with a double ring, as the OTA's load.
name = "mm_pabba"
primitive = "mirror"

[device]
type = "sg13_hv_pmos"
w = "2u"
l = "1u"

[cascode]
w = "2u"
l = "0.5u"

[array]
pattern = "ABBA"
dummies = 1

[ring]
type = "double"
ntap = "vdd"
ptap = "vss"

[nets]
gate = "pd"
cascode_gate = "pcas"
rail = "vdd"
bulk = "vdd"
dummy = "vdd"

[nets.A]
mid = "pa"
out = "pd"

[nets.B]
mid = "pb"
out = "out"
