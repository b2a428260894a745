* Stand-in for the supply rejection deck: VOUT follows VIN plus a share of each rail through a 1 kHz low-pass
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k

eseen_vdd d 0 vdd 0 1
rlow_vdd d dlow 1k
clow_vdd dlow 0 159.155n
eseen_vss s 0 vss 0 1
rlow_vss s slow 1k
clow_vss slow 0 159.155n

* VSS is worse in low-power mode and VDD in fast mode
ein vout n1 vin 0 1
evdd n1 n2 dlow 0 {mode ? 4m : 1m}
evss n2 0 slow 0 {mode ? 1m : 3m}
.ends
