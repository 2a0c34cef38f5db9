# Four bits declared, and the pattern holds no unit of bit 3.
name = "bad_dac_bits_beyond_pattern"
primitive = "dac"

[device]
type = "sg13_hv_pmos"
w = "1u"
l = "1u"

[switch]
w = "0.5u"
l = "0.5u"

[array]
bits = 4
unit_current = "2n"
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
