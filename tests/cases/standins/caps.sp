* caps: ideal capacitors for c_int, c_hold and c_comp

.subckt c_int int vss
C1 int vss 1.0p
.ends

.subckt c_hold hold vss
C1 hold vss 0.5p
.ends

.subckt c_comp og vss
C1 og vss 0.8p
.ends
