* transfer_knee_over: the bus bends past d = 1.8 V, between the last two points, 0.594 % at the point before the end
.param transfer_a=0.666667 transfer_e=0 transfer_v0=1.8 transfer_g=0.8 transfer_b=0 transfer_c=0.3 transfer_dk=1.8
