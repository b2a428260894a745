* VCOM buffer, wake-up and sleeping output leakage on the transistors for the real-number model
.include header.spice
.include cells.spice
.param mode=0 t_en=20u sleeping=0 level=2.8 rforce=1e15
.csparam t_en={t_en}

* wake bench's case: EN rising at t_en, electrode at 0 V, VIN at 2.8 V. In the leakage runs
* EN falls at 10 us instead and the output is held at level through 1 ohm and the meter.
vdd vdd 0 {vdd}
vsrc src 0 {sleeping ? level : 2.8}
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ven ensrc 0 pwl(0 {sleeping ? vdd : 0} {sleeping ? 10u : t_en} {sleeping ? vdd : 0} {sleeping ? 10.1u : t_en + 100n} {sleeping ? 0 : vdd})
ren ensrc en 1k

* reference exactly 0.5 uA at the pin, 10 Gohm only for a DC path
ib vdd ibias 0.5u
rib vdd ibias 10g
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n
.ic v(vc)={sleeping ? level : 0} v(vout)={sleeping ? level : 0}
vforce force 0 {level}
rforce force held {rforce}
vheld held vout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* wake-up, each mode
save v(vc) v(vin) v(xdut.hold)
tran 20n 140u 0 100n
wrdata wake_0.dat v(vc) v(vin) v(xdut.hold)
alterparam mode=1
reset
tran 10n 60u 0 50n
wrdata wake_1.dat v(vc) v(vin) v(xdut.hold)

* output held at each end of the range asleep, each mode
destroy all
delete all
save vheld#branch v(xdut.hold)
alterparam sleeping=1
alterparam rforce=1
foreach m 0 1
  alterparam mode=$m
  foreach v 0.2 2.8
    alterparam level=$v
    reset
    tran 100n 300u 0 1u
    wrdata leakage_{$m}_{$v}.dat vheld#branch v(xdut.hold)
  end
end
.endc
.end
