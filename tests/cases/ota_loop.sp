* injection loop crossover at iph = 0 with the device figures of its hand calculation
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include SPICEDIR/ota.spice
.include SPICEDIR/m_inj.spice
.include SPICEDIR/c_comp.spice
.include SPICEDIR/m_fsink.spice
.temp 27
.option itl1=500 itl6=500

* supply
Vdd vdd 0 3.3

* injection loop as in tb_loop at iph = 0, Tian's probe between out and og
x1 vref in ibias 0 0 0 0 vdd vdd vdd vdd vdd 0 out fbias vdd 0 ota
x2 og int in 0 m_inj
x3 out 0 c_comp
x5 fbias fo 0 m_fsink
Ibias vdd ibias 0.25u
Vdet vdet 0 0.5
Vref vref 0 0.525
Vint int 0 1.6
Vfo fo 0 1.0
Vz out og dc 0 ac 0
Iz 0 og dc 0 ac 0
Rd in vdet 400k
Cd in vdet 1p

* a c_comp cell alone, for C_comp
xm1 cm 0 c_comp
Vcm cm 0 dc 1.2 ac 0

.control
op

* Between the output pole and the pole of in, the OTA drives C_comp alone and
* in follows og by m_inj's share of the node's conductance, so the loop gain
* is Gm / (2 pi f C_comp) * gm_inj / (gm_inj + gmb_inj + gds_inj + 1/rd). The
* pole of in with cd (0.76 MHz at this op) is left out of the hand figure.
let gm_loop = @n.x1.x1.xmb1.nsg13_hv_pmos[gm] + @n.x1.x1.xmb2.nsg13_hv_pmos[gm] + @n.x1.x1.xmb3.nsg13_hv_pmos[gm] + @n.x1.x1.xmb4.nsg13_hv_pmos[gm]
let gm_inj = @n.x2.xma1.nsg13_hv_nmos[gm]
let gmb_inj = @n.x2.xma1.nsg13_hv_nmos[gmb]
let gds_inj = @n.x2.xma1.nsg13_hv_nmos[gds]
let rd = @rd[resistance]
let og_v = v(og)
let in_v = v(in)
print gm_loop gm_inj gmb_inj gds_inj rd og_v in_v

* read C_comp from the lone cell at 100 kHz, as the caps bench does
alter Vcm acmag = 1
ac lin 1 100k 100k
let c_comp_f = -imag(i(Vcm)) / (2 * pi * 1e5)
print c_comp_f
alter Vcm acmag = 0

* run Tian's probe: a voltage, then a current injected at og
alter Vz acmag = 1
ac dec 40 1 1g
set vinj = $curplot
alter Vz acmag = 0
alter Iz acmag = 1
ac dec 40 1 1g
let tv = -{$vinj}.v(out) / {$vinj}.v(og)
let ti = -i(Vz) / (1 + i(Vz))
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
meas ac m_fc when tdb = 0
let fc_hz = m_fc
print fc_hz
.endc
.end
