# A garbled description for the geometry-check tests: it must not parse.
name = "cc_garbled
primitive = pair
[device
type = sg13_hv_pmos
