* minj: m_inj as an ideal subthreshold device, I0 100 nA at 0.5 V over the source, n = 1.5

.subckt m_inj og int in vss
B1 int in i = 100n * exp((v(og, vss) - v(in, vss) - 0.5) / (1.5 * 0.025852))
.ends
