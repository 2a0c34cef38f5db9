* divider for the calibration's ngspice session
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.end
