* Stand-in for the step deck: VOUT follows VIN through two poles whose damping is set by the mode,
* the edge (VIN above or below 1.65 V), the step (VIN more than 25 mV from 1.65 V) and the deck's cload
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
rdraw vdd vss 470k

* Low-power mode rings most on the 100 mV falling edge and fast mode on the 10 mV rising edge.
bedge edge vss v = v(vin) > 1.65 ? 1 : -1
bsize size vss v = abs(v(vin) - 1.65) > 25m ? 1 : -1
.param load={cload > 300p ? 1 : -1}
bzeta zeta vss v = v(mode) > 0.5 * v(vdd) ? 0.45 - 0.05 * v(edge) + 0.03 * v(size) + 0.02 * load : 0.40 + 0.05 * v(edge) - 0.03 * v(size) - 0.02 * load

* natural frequency of 40 kHz in low-power mode and 60 kHz in fast mode
bomega omega vss v = v(mode) > 0.5 * v(vdd) ? 376991.1 : 251327.4
bposition vss position i = 1n * v(omega) * v(speed)
cposition position vss 1n
bspeed vss speed i = 1n * v(omega) * (v(vin) - v(position) - 2 * v(zeta) * v(speed))
cspeed speed vss 1n
eout vout vss position vss 1
.ends
