* Stand-in whose output is stuck at VSS, which every plot deck must refuse
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
rdraw vdd vss 470k
rstuck vout vss 1
.ends
