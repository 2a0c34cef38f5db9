* loop_pm_mid_under: the least margin at 1 iph, just under 60 degrees
.param ota_vos=0 ota_cm_floor=1e-4 ota_out_floor=1e-4 ota_imax=1m
.param inj_i0=100u inj_nut=64m inj_v0=1.0 inj_cin=1p comp_c=0.696p
