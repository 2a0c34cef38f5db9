* plain: m_inj as an exponential device whose source slope is U_T, I = 100 nA exp((og - in - 0.675 V) / 25.852 mV)

* The current levels off at 100 mA, far from the bench's 62.5 to 162.5 nA, so
* that Newton's first step from zero volts stays finite. The law departs from
* the exponential by 1e-6 at the operating points.
.subckt m_inj og int in vss
Binj int in i = 100n * exp((v(og, vss) - v(in, vss) - 0.675) / 25.852m) / (1 + 1e-6 * exp((v(og, vss) - v(in, vss) - 0.675) / 25.852m))
.ends
