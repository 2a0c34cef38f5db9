* loop_shaped: m_inj as loop.sp's softplus device with its scale, slope, threshold and in capacitance as parameters, and c_comp of comp_c

* I = inj_i0 x softplus((og - in - inj_v0) / inj_nut), 0.5 pF of gate capacitance and inj_cin
* from in to vss. A small inj_i0 over a small inj_nut makes a linear device of inj_i0 / inj_nut.
.subckt m_inj og int in vss
B1 int in i = inj_i0 * softplus((v(og, vss) - v(in, vss) - inj_v0) / inj_nut) * (1 - exp(-max(v(int, in), 0) / 25.852m))
Cg og vss 0.5p
Cin in vss {inj_cin}
.ends

.subckt c_comp og vss
C1 og vss {comp_c}
.ends
