* integ_bow_over: int bows down, 0.513 % from the end-point line at the middle point
.param integ_a=0.666667 integ_b=0.0062 integ_c=0 integ_uk=100 integ_g=0
