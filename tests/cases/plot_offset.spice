* Stand-in with a healthy two-pole loop but 60 mV of input offset, more than any plot deck allows
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
rdraw vdd vss 470k

* 60 uA into x stands for 60 mV at the input
g1 vss x vin vfb 1m
ioffset vss x 60u
r1 x vss 1meg
c1 x vss 159.155p
rcouple vdd x 1g

g2 vss y x vss 1m
r2 y vss 1k
c2 y vss 50p
e1 vout vss y vss 1
.ends
