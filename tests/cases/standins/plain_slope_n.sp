* plain: m_inj whose source slope is n U_T, n = 1.5, I = 100 nA exp((og - in - 0.5 V) / (1.5 x 25.852 mV))

* levels off at 100 mA, as in plain.sp
.subckt m_inj og int in vss
Binj int in i = 100n * exp((v(og, vss) - v(in, vss) - 0.5) / (1.5 * 25.852m)) / (1 + 1e-6 * exp((v(og, vss) - v(in, vss) - 0.5) / (1.5 * 25.852m)))
.ends
