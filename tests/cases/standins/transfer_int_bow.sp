* transfer_int_bow: int bows, 0.80 % at the middle point, and the bus follows hold on a straight line
.param transfer_a=0.666667 transfer_e=0.01 transfer_v0=1.8 transfer_g=0.8 transfer_b=0 transfer_c=0 transfer_dk=100
