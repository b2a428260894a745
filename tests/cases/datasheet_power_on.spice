* Stand-in for the power-on deck: a limited transconductor with an input offset that wakes once EN is
* high and VDD passes 2.9 V, a leak on VOUT while it is off, and a resistor from VDD to VSS
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en
ribias ibias vss 1k
.param ilimit={mode ? 300u : 100u} gm={mode ? 3m : 1m} offset={mode ? 6m : 3m}
.param leak={mode ? 5meg : 10meg} quiet={mode ? 165k : 330k}
rquiet vdd vss {quiet}
bout vdd vout i = v(en) > 0.5 * v(vdd) && v(vdd) > 2.9 ? max(-ilimit, min(ilimit, gm * (v(vin) + offset - v(vfb)))) : 0
bleak vout vss i = v(en) > 0.5 * v(vdd) && v(vdd) > 2.9 ? 0 : v(vout) / leak
.ends
