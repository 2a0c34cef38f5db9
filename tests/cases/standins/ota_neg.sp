* ota_neg: a forced offset of -3 mV, a gain floor of 1 outside both windows
.param ota_vos=-3m ota_cm_floor=1e-4 ota_out_floor=1e-4 ota_imax=1m
