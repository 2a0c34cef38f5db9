* loop_pm_dark_over: the least margin in the dark, just over 60 degrees
.param ota_vos=0 ota_cm_floor=1e-4 ota_out_floor=1e-4 ota_imax=1m
.param inj_i0=3u inj_nut=25.852m inj_v0=0.68 inj_cin=2p comp_c=1.33p
