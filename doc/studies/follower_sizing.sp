Follower and sink sizing study
* Sizing study for the channel's NMOS source follower (10u/1.2u) and its NMOS
* sink (10u/8u at 1 uA). The hold node is swept from 0.88 V up to the dark
* level 2.38 V. At both ends the deck prints fo, the sink current and its
* change, the follower's gain and the ratio of the two gains. It also prints
* the end-point nonlinearity of fo in percent of its span and the sink's vdsat
* and drain margin at 0.88 V. The sink's gate comes from a diode-connected
* copy of the sink fed by an ideal source, because the bias mirror is not
* built yet. isink_knee_pct is the change of the sink current with the sink's
* slope over the upper half of the sweep extrapolated out, so it holds only
* the loss from leaving saturation.
* To run one corner, copy the kit's libs.tech/ngspice/.spiceinit beside this
* deck and run `PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b follower_sizing.sp`.
* For another corner change the .lib section, .temp and Vdd (ss_hot mos_ss 125
* 3.0, ff_cold mos_ff -40 3.6, sf and fs 27 3.3, ss_cold mos_ss -40 3.0,
* ff_hot mos_ff 125 3.0). For 0.8 uA change Iref.

* Set the corner
.lib cornerMOShv.lib mos_tt
.temp 27
Vdd vdd 0 3.3

* Drive the hold node
Vhold hold 0 2.38

* Place the follower and its sink
XMf vdd hold fo 0 sg13_hv_nmos w=10u l=1.2u ng=1 m=1
XMs fo fbias 0 0 sg13_hv_nmos w=10u l=8u ng=1 m=1

* Bias the sink gate
Iref vdd fbias 1u
XMr fbias fbias 0 0 sg13_hv_nmos w=10u l=8u ng=1 m=1

.control
set num_threads=1
save v(fo) v(hold) @n.xms.nsg13_hv_nmos[ids] @n.xms.nsg13_hv_nmos[vds] @n.xms.nsg13_hv_nmos[vdss]

* Sweep the hold range
dc Vhold 0.88 2.38 0.001
let last = length(v(fo)) - 1
let mid = last/2
let isink = @n.xms.nsg13_hv_nmos[ids]
let gain = deriv(v(fo))

* Read both ends
let fo_088 = v(fo)[0]
let fo_238 = v(fo)[last]
let isink_088 = isink[0]
let isink_238 = isink[last]
let isink_change_pct = 100*(isink_088/isink_238 - 1)
let gain_088 = gain[0]
let gain_238 = gain[last]
let gain_ratio = gain_088/gain_238

* Remove channel-length modulation
let clm_slope = (isink_238 - isink[mid])/(fo_238 - v(fo)[mid])
let isink_knee_pct = 100*(isink_088/(isink_238 - clm_slope*(fo_238 - fo_088)) - 1)

* Fit the end-point line
let line = fo_088 + (fo_238 - fo_088)*(v(hold) - v(hold)[0])/(v(hold)[last] - v(hold)[0])
let nonlinearity_pct = 100*vecmax(abs(v(fo) - line))/(fo_238 - fo_088)

* Read the sink's drain margin
let sink_vdsat_088 = @n.xms.nsg13_hv_nmos[vdss][0]
let sink_margin_088 = @n.xms.nsg13_hv_nmos[vds][0] - sink_vdsat_088

* Print the figures
print fo_088 fo_238 isink_088 isink_238 isink_change_pct isink_knee_pct
print gain_088 gain_238 gain_ratio nonlinearity_pct sink_vdsat_088 sink_margin_088
.endc
.end
