* switch: ideal switches and fixed coupling capacitors

* Each switch opens as its gate leaves the on rail by 10 mV, so the whole
* 3.3 V gate swing couples onto the open node wherever ngspice puts its steps.
.model swp_rst sw vt={vdd - 0.01} vh=0 ron=1 roff=1e11
.model swn_th sw vt={vdd - 0.01} vh=0 ron=1 roff=2e11
.model swp_th sw vt={vdd - 0.01} vh=0 ron=1.5 roff=2e11
.model swn_sel sw vt={vdd - 0.01} vh=0 ron=1m roff=1e11
.model swn_pch sw vt={vdd - 0.01} vh=0 ron=500 roff=1e11

.subckt sw_rst rstb rst int vrst vdd
S1 int vrst vdd rstb swp_rst
C1 int rstb 2f
C2 int rst 1f
.ends

* gate coupling of 1 fF per volt of the level on int
.subckt sw_thn th thb hold int vss
S1 hold int th vss swn_th
B1 scaled vss v = v(th, vss) * v(int, vss)
C1 hold scaled 1f
C2 hold thb 1f
C3 hold int 1f
.ends

.subckt sw_thp thb th hold int vdd
S1 hold int vdd thb swp_th
C1 hold thb 2f
C2 hold th 0.5f
C3 hold int 1f
.ends

* 3 kohm at 0.8 V on bus, 2.5 kohm less per volt either side
.subckt sw_sel sel bus fo vss
S1 bus mid sel vss swn_sel
B1 mid fo i = v(mid, fo) / (3k - 2.5k * abs(v(bus, vss) - 0.8))
.ends

.subckt sw_pch pch bus vss
S1 bus vss pch vss swn_pch
.ends
