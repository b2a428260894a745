* Stand-in for the phase margin deck: a two-pole loop whose second pole moves with the deck's parameters
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k

* gain of 1000 with its first pole at 1 kHz
g1 vss x vin vfb 1m
r1 x vss 1meg
c1 x vss 159.155p

* The second pole is set by cload, and falls with point in low-power mode but rises with it in fast mode,
* so that the worst input is the last in one mode and the first in the other.
g2 vss y x vss 1m
r2 y vss 1k
c2 y vss {cload * 0.5 * (mode ? 3 - point : 1 + point)}
e1 vout vss y vss 1
.ends
