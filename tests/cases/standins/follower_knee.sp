* follower: as follower.sp, with a sink that loses 0.1 uA/V below fo = 0.7 V

.subckt m_fol hold vdd fo vss
B1 fo vss v = 0.9 * v(hold, vss) - 0.4 + 0.05 * (2.38 - v(hold, vss)) ** 2
.ends

.subckt m_fsink fbias fo vss
B1 fo vss i = 1u * v(fbias, vss) * (1 + 0.1 * (v(fo, vss) - v(fbias, vss))) - 0.1u * uramp(0.7 - v(fo, vss))
.ends
