* integ_sag_short: int flattens, so the sweep ends 1.490 V under the dark level
.param integ_a=0.666667 integ_b=-0.0166 integ_c=0 integ_uk=100 integ_g=0
