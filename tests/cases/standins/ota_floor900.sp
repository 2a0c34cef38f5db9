* ota_floor900: the gain falls to 900 outside each window
.param ota_vos=2m ota_cm_floor=0.09 ota_out_floor=0.09 ota_imax=1m
