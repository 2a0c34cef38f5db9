# Description for the geometry-check tests (tests/test_checks.py): the layout is
# drawn at test time by tests/cases/pairdraw.py; this file says what was meant.
# The planted A/B swap as signoff applies it: the description swapped as well.
name = "cc_baba"
primitive = "pair"

[device]
type = "sg13_hv_pmos"
w = "2u"
l = "0.5u"

[array]
pattern = "BABA"
dummies = 1

[ring]
type = "double"
ntap = "cs"
ptap = "vss"

[nets]
a_gate = "inp"
a_drain = "dp"
b_gate = "inn"
b_drain = "dn"
source = "cs"
bulk = "cs"
dummy = "cs"
