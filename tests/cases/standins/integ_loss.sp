* integ_loss: int is straight against the charge out of in, and the injection loses current as it rises
.param integ_a=0.666667 integ_b=0 integ_c=0 integ_uk=100 integ_g=5e10
