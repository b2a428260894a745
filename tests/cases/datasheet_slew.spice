* Stand-in for the slew deck: a transconductor of 0.1 S on VOUT with current limits linear in VOUT,
* and gate nodes that move by 1 kohm times the current that they drive
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
rdraw vdd vss 470k

* output current times 1 kohm, sourcing positive
bdrive drive vss v = 1k * max(-(v(mode) > 0.5 * v(vdd) ? 600u + 80u * v(vfb) : 350u + 60u * v(vfb)),
+ min(v(mode) > 0.5 * v(vdd) ? 1200u - 150u * v(vfb) : 250u + 50u * v(vfb), 0.1 * (v(vin) - v(vfb))))
bout vss vout i = v(drive) / 1k

bgp gp vss v = v(vdd) - 0.5 - max(v(drive), 0)
bgn gn vss v = 0.5 + max(-v(drive), 0)
.ends
