* transfer_bow_over: the bus bows down, 0.512 % from the end-point line at the middle point
.param transfer_a=0.666667 transfer_e=0 transfer_v0=1.8 transfer_g=0.8 transfer_b=0.0109 transfer_c=0 transfer_dk=100
