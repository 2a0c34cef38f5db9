# Tap bars on a PMOS DAC whose ring is ptap only, so no ntap ring to join.
name = "bad_dac_bars_ptap_ring"
primitive = "dac"

[device]
type = "sg13_hv_pmos"
w = "1u"
l = "1u"

[switch]
w = "0.5u"
l = "0.5u"

[array]
bits = 3
unit_current = "2n"
pattern = "21A/202/A12"
dummies = 1

[ring]
type = "ptap"
ptap = "vss"
bars = 2

[nets]
reference = "iref"
rail = "vdd"
bulk = "vdd"
dummy = "vdd"
out_a = "outa"
out_b = "outb"
bit_node = "b"
code = "d"
