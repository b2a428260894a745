* Stand-in for the sleep deck: asleep it draws 30 nA from VDD in low-power mode and 70 nA in fast
* mode, and its output sinks (VOUT - 1 V) / 2 Gohm, so -0.4 nA at 0.2 V and 0.9 nA at 2.8 V
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en
ribias ibias vss 1k
bhold hold vss v = v(en) < 0.5 * v(vdd) ? v(vdd) : 0
bdraw vdd vss i = v(hold) > 1 ? (v(mode) > 0.5 * v(vdd) ? 70n : 30n) : 5u
bleak vout vss i = v(hold) > 1 ? (v(vout) - 1) / 2g : (v(vout) - v(vin)) / 1k
.ends
