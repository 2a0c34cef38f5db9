# Bit 1 in the bottom row only, so its centroid is off the reference's.
name = "bad_dac_off_centre"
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
pattern = "11A/202/A22"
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
