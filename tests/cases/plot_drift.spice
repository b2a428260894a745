* Stand-in whose supply current still falls at the end of the run (1 ms time constant)
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
rdrift vdd n 1meg
cdrift n vss 1n
e1 vout vss vin vss 1
.ends
