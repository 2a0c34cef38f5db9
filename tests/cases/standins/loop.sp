* loop: m_inj as a softplus device with a gate capacitance, and c_comp as a capacitor (softplus() comes with ota.sp)

* I = 100 nA x softplus((og - in - 0.68 V) / 38.778 mV): exponential below 100 nA,
* 2.58 uS above. The drain factor ends the current as int falls to in, and never reverses it.
.subckt m_inj og int in vss
B1 int in i = 100n * softplus((v(og, vss) - v(in, vss) - 0.68) / 38.778m) * (1 - exp(-max(v(int, in), 0) / 25.852m))
Cg og vss 0.5p
.ends

.subckt c_comp og vss
C1 og vss 1.5p
.ends
