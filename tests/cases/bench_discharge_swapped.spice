* Stand-in for the discharge deck whose largest current comes from the first run and whose longest
* time comes from the second: node s follows VOUT until DCHG rises and then keeps the start, and with
* DIS high the output sinks VOUT / 20 kohm from a start below 3 V and VOUT / 40 kohm from above. From
* 2.8 V the electrode falls with 20.2 us (113.8 us to 10 mV, 138.6 uA at first), from 3.15 V as the
* other stand-in (231.2 us, 78.36 uA).
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
bhold hold vss v = v(en) < 0.5 * v(vdd) ? v(vdd) : 0
bdchg dchg vss v = v(hold) > 1 && v(dis) > 0.5 * v(vdd) ? v(vdd) : 0
bsample s vss i = v(dchg) > 1 ? 0 : (v(s) - v(vout)) * 1m
cs s vss 1n
bsink vout vss i = v(dchg) > 1 ? v(vout) / (v(s) > 3 ? 40k : 20k) : 0
.ends
