* bias: the bias cells as resistors and transconductances, each ratio off its drawn value by a known error

.param tail_rstack=10meg

* sink reference, 2 Mohm from ibias
.subckt ota_nsink nbias ncas na pd dp out dn vss
R1 nbias vss 2meg
.ends

* 84 nS from the 0.5 V of ibias: 42 nA
.subckt m_tref nbias pcas vss
G1 pcas vss nbias vss 84n
.ends

* the stack is 10 Mohm from vdd, and q repeats pcas; the tail is 14 x 1.01
.subckt ota_tail q pcas cs tm vdd vss
R1 vdd pcas {tail_rstack}
E1 q vss pcas vss 1
G1 vdd cs vdd q {14 * 1.01 / tail_rstack}
.ends

* the ncas feed is 1 x 0.98, the fbias feed 2 x 1.03
.subckt bias_feed q pcas ncas fa fbias fb vdd vss
G1 vdd ncas vdd q {0.98 / tail_rstack}
G2 vdd fbias vdd q {2 * 1.03 / tail_rstack}
.ends

* the six stacks are 10 Mohm from ncas; iref is 1/6 x 1.005 of their current
.subckt bias_ncas nd ncas iref nb vss
R1 ncas vss 10meg
G1 iref vss ncas vss {1.005 / 6 / 10meg}
.ends

* the fbias diode, 10 Mohm
.subckt m_fbias fbias vss
R1 fbias vss 10meg
.ends

* the DAC's reference diode, 10 Mohm from vdd
.subckt trim_dac iref d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b outa outb b0 b1 b2 b3 b4 vdd vss
R1 vdd iref 10meg
.ends
