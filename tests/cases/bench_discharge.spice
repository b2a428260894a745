* Stand-in for the discharge deck: asleep with DIS high its output sinks VOUT / 40 kohm, so with the
* bench's 200 ohm and 1 nF the electrode falls with 40.2 us from 2.8 V (226.5 us to 10 mV, 69.65 uA at
* first) and from 3.15 V (231.2 us, 78.36 uA)
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
bhold hold vss v = v(en) < 0.5 * v(vdd) ? v(vdd) : 0
bdchg dchg vss v = v(hold) > 1 && v(dis) > 0.5 * v(vdd) ? v(vdd) : 0
bsink vout vss i = v(dchg) > 1 ? v(vout) / 40k : 0
.ends
