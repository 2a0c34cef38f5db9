* HV MOS model cards, oxide and overlap only; the PMOS card lacks lov
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      swjunasym     =  0.0
+ toxo          =  '7.4256e-09*sg13g2_hv_nmos_toxo'             epsroxo       =  3.9
+ toxovo        =  '7.4256e-09*sg13g2_hv_nmos_toxovo'           toxovdo       =  2e-09
+ lov           =  '6.3866e-08 -((1-pre_layout)*1e-08 )'        lovd          =  0.0

.model sg13g2_hv_pmos_psp psp103va             type          = -1
+ level         =  103.60                      swjunasym     =  0.0
+ toxo          =  '6.945e-09*sg13g2_hv_pmos_toxo'              epsroxo       =  3.9
+ toxovo        =  '6.945e-09*sg13g2_hv_pmos_toxovo'            toxovdo       =  2e-09
+ lovd          =  0.0
