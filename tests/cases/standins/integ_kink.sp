* integ_kink: int is straight up to 2.7 pC and bends down beyond, between the last two points
.param integ_a=0.666667 integ_b=0 integ_c=0.1 integ_uk=2.7 integ_g=0
