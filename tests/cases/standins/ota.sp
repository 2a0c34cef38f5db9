* ota: an ideal OTA, gain 10000 (4 uS into 2.5 Gohm), with a gain window in the input level and one in the output level

.param ota_gm=4u ota_ro=2.5g ota_vr=1.2 ota_slope=0.02
.param ota_cm_low=0.2 ota_cm_high=1.6 ota_out_low=0.6 ota_out_high=2.6
.func softplus(y) {max(y, 0) + ln(1 + exp(-abs(y)))}

* 1/w of one window edge, (1 + e^y) / (1 + floor e^y): 1 inside, 1/floor far outside
.func edge(y, fl) {exp(softplus(y) - softplus(y + ln(fl)))}

* The output window is an input-referred term h(out) with h' = (1/w - 1) / A, so
* the incremental gain d out / d vd is A w exactly, not the large-signal out / vd.
.func hout(o) {ota_slope * (1 - ota_out_floor) / (ota_out_floor * ota_gm * ota_ro)
+ * (softplus((o - ota_out_high) / ota_slope + ln(ota_out_floor)) - softplus((ota_out_low - o) / ota_slope + ln(ota_out_floor)))}

.subckt ota inp inn ibias d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b out fbias vdd vss
* offset in series with inp
Vos ip inp {ota_vos}

* transconductance over the input window's 1/w, limited to ota_imax
Bgm vss out i = ota_imax * tanh(ota_gm * (v(ip, vss) - v(inn, vss) - hout(v(out, vss)))
+ / (ota_imax * (edge((ota_cm_low - v(inp, vss)) / ota_slope, ota_cm_floor)
+ + edge((v(inp, vss) - ota_cm_high) / ota_slope, ota_cm_floor) - 1)))
Ro out vr {ota_ro}
Vr vr vss {ota_vr}

* supply draw, ibias's load and the fbias feed
Idraw vdd vss 1u
Rbias ibias vss 2meg
Ifbias vdd fbias 0.1u
Rfbias fbias vss 10meg
.ends
