* integ_bow_under: int bows down, 0.489 % from the end-point line at the middle point
.param integ_a=0.666667 integ_b=0.0059 integ_c=0 integ_uk=100 integ_g=0
