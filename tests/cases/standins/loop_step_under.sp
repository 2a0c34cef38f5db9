* loop_step_under: a linear m_inj of 2.5 uS, the step's overshoot just under 10 %
.param ota_vos=0 ota_cm_floor=1e-4 ota_out_floor=1e-4 ota_imax=1m
.param inj_i0=2.5n inj_nut=1m inj_v0=0.68 inj_cin=2.6p comp_c=1.54p
