* HV MOS subcircuits, their headers and model names only
.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 pre_layout=1
.include sg13g2_moshv_parm.lib
Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp w=w l=l nf='ng' mult='m'
.ends

.subckt sg13_hv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 pre_layout=1
.include sg13g2_moshv_parm.lib
Nsg13_hv_pmos d g s b sg13g2_hv_pmos_psp w=w l=l nf='ng' mult='m'
.ends
