# A description that parses but that escra.celldesc refuses (the pattern does
# not balance: 2 A against 1 B); the geometry checks must fail on it.
name = "cc_refused"
primitive = "pair"

[device]
type = "sg13_hv_pmos"
w = "2u"
l = "0.5u"

[array]
pattern = "ABA"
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
