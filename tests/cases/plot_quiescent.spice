* Stand-in for the quiescent current deck: 7 uA at 3.3 V in low-power mode and 35 uA in fast mode
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
rdraw vdd vss {3.3 / (mode ? 35u : 7u)}
e1 vout vss vin vss 1
.ends
