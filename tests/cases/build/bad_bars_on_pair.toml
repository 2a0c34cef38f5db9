# Tap bars on a pair, whose primitive draws none.
name = "bad_bars_on_pair"
primitive = "pair"

[device]
type = "sg13_hv_pmos"
w = "8u"
l = "1u"

[array]
pattern = "ABBA/BAAB"
dummies = 1

[ring]
type = "double"      # ntap ring on the well inside, ptap ring on the substrate outside
ntap = "cs"
ptap = "vss"
bars = 2

[nets]
a_gate = "inp"       # A units: gate and drain
a_drain = "dp"
b_gate = "inn"       # B units
b_drain = "dn"
source = "cs"        # common source of both sides (the tail)
bulk = "cs"          # the pair's well, tied to the common source
dummy = "cs"         # dummies: gate, source and drain on this rail (off)
