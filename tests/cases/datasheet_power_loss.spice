* Stand-in for the power-loss deck: a divider from VDD that gives 2.8 V at 3.3 V, through 19.8 kohm in
* low-power mode and 39.8 kohm in fast mode, so that with the 200 ohm the electrode's time constant is
* 20 us and 40 us
.subckt vcom_buffer vdd vss vin vfb vout ibias mode en dis
ribias ibias vss 1k
rupper vdd vout {mode ? 46.9071k : 23.3357k}
rlower vout vss {mode ? 262.68k : 130.68k}
.ends
