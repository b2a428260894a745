* Stand-in for the short-circuit deck: a transconductor on VOUT of 100 uS sourcing and 150 uS sinking in
* low-power mode, and 300 uS and 200 uS in fast mode, so that each short carries gm times 3.15 V
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
rdraw vdd vss 470k
bout vss vout i = (v(vin) - v(vfb)) * (v(mode) > 0.5 * v(vdd) ? (v(vin) > v(vfb) ? 300u : 200u) : (v(vin) > v(vfb) ? 100u : 150u))
.ends
