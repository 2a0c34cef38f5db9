* integ_flat: int stays at vrst
.param integ_a=0 integ_b=0 integ_c=0 integ_uk=100 integ_g=0
