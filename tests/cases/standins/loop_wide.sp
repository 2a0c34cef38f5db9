* loop_wide: no offset, the OTA's output current unlimited
.param ota_vos=0 ota_cm_floor=1e-4 ota_out_floor=1e-4 ota_imax=1m
