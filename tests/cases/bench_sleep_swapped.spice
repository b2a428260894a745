* Stand-in for the sleep deck with the worst cases elsewhere: asleep it draws 40 nA from VDD in
* low-power mode, 70 nA with the EN pin open (its keeper lets it rise to 0.1 V), the last run, and
* 30 nA in fast mode, and its output sinks (1.8 V - VOUT) / 2 Gohm, so 0.8 nA at 0.2 V and
* -0.5 nA at 2.8 V
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
* keepers on the open EN and DIS pins, and the discharge switch's drive
rkeep_en en vss 10meg
rkeep_dis dis vss 10meg
bdchg dchg vss v = v(hold) > 1 && v(dis) > 0.5 * v(vdd) ? v(vdd) : 0
bhold hold vss v = v(en) < 0.5 * v(vdd) ? v(vdd) : 0
bdraw vdd vss i = v(hold) > 1 ? (v(mode) > 0.5 * v(vdd) ? 30n : (v(en) > 0.05 ? 70n : 40n)) : 5u
bleak vout vss i = v(hold) > 1 ? (1.8 - v(vout)) / 2g : (v(vout) - v(vin)) / 1k
.ends
