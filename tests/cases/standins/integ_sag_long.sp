* integ_sag_long: int flattens, so the sweep ends 1.510 V under the dark level
.param integ_a=0.666667 integ_b=-0.0117 integ_c=0 integ_uk=100 integ_g=0
