* transfer_flat: int stays at vrst whatever the photocurrent
.param transfer_a=0 transfer_e=0 transfer_v0=1.8 transfer_g=0.8 transfer_b=0 transfer_c=0 transfer_dk=100
