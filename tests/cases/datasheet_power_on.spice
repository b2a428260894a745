* Stand-in for the power-on deck: a limited transconductor with an input offset that wakes once EN is
* high and VDD passes 2.9 V, a junction from VOUT to VDD that conducts above 0.5 V, and a resistor from
* VDD to VSS
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
.param ilimit={mode ? 300u : 100u} gm={mode ? 3m : 1m} offset={mode ? 6m : 3m}
.param junction={mode ? 40k : 10k} quiet={mode ? 165k : 330k}
rquiet vdd vss {quiet}
bout vdd vout i = v(en) > 0.5 * v(vdd) && v(vdd) > 2.9 ? max(-ilimit, min(ilimit, gm * (v(vin) + offset - v(vfb)))) : 0
bjunction vout vdd i = max(0, v(vout) - v(vdd) - 0.5) / junction
.ends
