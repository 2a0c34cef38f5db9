# good_dac at two limits that build: unit current 999u and switch width 0.3u.
name = "good_dac_limits"
primitive = "dac"

[device]
type = "sg13_hv_pmos"
w = "1u"
l = "1u"

[switch]
w = "0.3u"
l = "0.5u"

[array]
bits = 3
unit_current = "999u"
pattern = "21A/202/A12"
dummies = 1

[ring]
type = "double"
ntap = "vdd"
ptap = "vss"

[nets]
reference = "iref"
rail = "vdd"
bulk = "vdd"
dummy = "vdd"
out_a = "outa"
out_b = "outb"
bit_node = "b"
code = "d"
