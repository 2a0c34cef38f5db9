* HV MOS corners, the parameters that the charge figure reads
.LIB mos_tt
  .param sg13g2_hv_nmos_toxo   = 1.0000
  .param sg13g2_hv_nmos_toxovo = 1.0000
  .param sg13g2_hv_pmos_toxo   = 1.0000
  .param sg13g2_hv_pmos_toxovo = 1.0000
  .include sg13g2_moshv_mod.lib
.ENDL mos_tt
