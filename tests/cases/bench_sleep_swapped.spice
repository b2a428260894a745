* Stand-in for the sleep deck with the worst cases first: asleep it draws 70 nA from VDD in low-power
* mode and 30 nA in fast mode, and its output sinks (1.8 V - VOUT) / 2 Gohm, so 0.8 nA at 0.2 V and
* -0.5 nA at 2.8 V
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en
ribias ibias vss 1k
bhold hold vss v = v(en) < 0.5 * v(vdd) ? v(vdd) : 0
bdraw vdd vss i = v(hold) > 1 ? (v(mode) > 0.5 * v(vdd) ? 30n : 70n) : 5u
bleak vout vss i = v(hold) > 1 ? (1.8 - v(vout)) / 2g : (v(vout) - v(vin)) / 1k
.ends
