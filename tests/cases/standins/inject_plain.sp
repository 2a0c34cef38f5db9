* inject: the lone m_inj as an exponential device, I = 100 nA exp((og - in - 0.675 V) / 25.852 mV)

.subckt m_inj og int in vss
Binj int in i = 100n * exp((v(og, vss) - v(in, vss) - 0.675) / 25.852m)
.ends
