* VCOM buffer, steps and supply ripple on the transistors for the real-number model
.include header.spice
.include cells.spice
.param mode=0 high=2.8 t1=10u t2=160u ripple=0 vin_rest=0.2
.csparam mid={vdd/2}
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 1meg)
vsrc src 0 pwl(0 {vin_rest} {t1} {vin_rest} {t1+100n} {high} {t2} {high} {t2+100n} {vin_rest})
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 {vdd}
ren ensrc en 1k
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n
.ic v(vc)={vin_rest} v(vout)={vin_rest}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vc) v(vout)

* the settle bench's step and the mid-range step, low-power
tran 20n 310u 0 100n
wrdata step_0_full.dat v(vc) v(vout)
alterparam high=1.65
reset
tran 20n 310u 0 100n
wrdata step_0_mid.dat v(vc) v(vout)

* the same in fast mode
alterparam mode=1
alterparam t2=60u
alterparam high=2.8
reset
tran 10n 110u 0 50n
wrdata step_1_full.dat v(vc) v(vout)
alterparam high=1.65
reset
tran 10n 110u 0 50n
wrdata step_1_mid.dat v(vc) v(vout)

* 50 mV of 1 MHz ripple on VDD, VIN held mid-range, each mode
alterparam vin_rest=$&mid
alterparam high=$&mid
alterparam ripple=0.05
alterparam t1=1
alterparam t2=2
reset
tran 5n 30u 0 5n
wrdata ripple_1.dat v(vc) v(vout)
alterparam mode=0
reset
tran 5n 30u 0 5n
wrdata ripple_0.dat v(vc) v(vout)
.endc
.end
