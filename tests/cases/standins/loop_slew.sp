* loop_slew: no offset, the OTA's output current limited to 400 nA
.param ota_vos=0 ota_cm_floor=1e-4 ota_out_floor=1e-4 ota_imax=400n
