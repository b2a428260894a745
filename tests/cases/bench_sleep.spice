* Stand-in for the sleep deck: asleep it draws 30 nA from VDD in low-power mode, 50 nA with the EN pin
* open (its keeper lets it rise to 0.1 V) and 70 nA in fast mode, and its output sinks
* (VOUT - 1 V) / 2 Gohm, so -0.4 nA at 0.2 V and 0.9 nA at 2.8 V
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
* keepers on the open EN and DIS pins, and the discharge switch's drive
rkeep_en en vss 10meg
rkeep_dis dis vss 10meg
bdchg dchg vss v = v(hold) > 1 && v(dis) > 0.5 * v(vdd) ? v(vdd) : 0
bhold hold vss v = v(en) < 0.5 * v(vdd) ? v(vdd) : 0
bdraw vdd vss i = v(hold) > 1 ? (v(mode) > 0.5 * v(vdd) ? 70n : (v(en) > 0.05 ? 50n : 30n)) : 5u
bleak vout vss i = v(hold) > 1 ? (v(vout) - 1) / 2g : (v(vout) - v(vin)) / 1k
.ends
