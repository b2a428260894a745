* Stand-in for the noise deck: VOUT follows VIN through a single pole, with the thermal noise of rnoise
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
rdraw vdd vss 470k

* unity gain into rnoise, whose noise and that of the deck's 1 kohm on VIN pass the pole at x:
* 4 kohm and 10 kHz in low-power mode, 1 kohm and 50 kHz in fast mode
gin vss x vin vss {mode ? 1m : 250u}
rnoise x vss {mode ? 1k : 4k}
cpole x vss {mode ? 3.18310n : 3.97887n}
eout vout vss x vss 1
.ends
