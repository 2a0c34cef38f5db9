* ota_floor1100: the gain stays at 1100 outside each window alone
.param ota_vos=2m ota_cm_floor=0.11 ota_out_floor=0.11 ota_imax=1m
