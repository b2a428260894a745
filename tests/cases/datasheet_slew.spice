* Stand-in for the slew deck: a transconductor of 0.1 S on VOUT, limited to 300 uA sourcing and
* 450 uA sinking in low-power mode, and 1 mA and 700 uA in fast mode
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en
ribias ibias vss 1k
rdraw vdd vss 470k
bout vss vout i = max(-(v(mode) > 0.5 * v(vdd) ? 700u : 450u), min(v(mode) > 0.5 * v(vdd) ? 1m : 300u, 0.1 * (v(vin) - v(vfb))))
.ends
