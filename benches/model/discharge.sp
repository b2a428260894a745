* VCOM buffer asleep with DIS high, the discharge on the transistors for the real-number model
.include header.spice
.include cells.spice
.param t_dis=20u dis_first=0 rforce=1e15
.csparam t_dis={t_dis}

* discharge bench's case: asleep in low-power mode, electrode at 2.8 V, DIS rising at t_dis. For the
* sweep DIS is high throughout and the output is held through 1 ohm and the meter.
vdd vdd 0 {vdd}
vsrc src 0 1.65
rsrc src vin 1k
vmsrc msrc 0 0
rmode msrc mode 1k
ven ensrc 0 0
ren ensrc en 1k
vdsrc dsrc 0 pwl(0 {dis_first * vdd} {t_dis} {dis_first * vdd} {t_dis + 100n} {vdd})
rdis dsrc dis 1k

* reference exactly 0.5 uA at the pin, 10 Gohm only for a DC path
ib vdd ibias 0.5u
rib vdd ibias 10g
xdut vdd 0 vin vout vout ibias mode en dis vcom_buffer
rl vout vc 200
cl vc 0 1n
.ic v(vc)=2.8 v(vout)=2.8
vforce force 0 2.8
rforce force held {rforce}
vheld held vout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* current into VOUT against VOUT, a little beyond 10 mV and 2.8 V at each end
save v(vout) vheld#branch
alterparam dis_first=1
alterparam rforce=1
reset
dc vforce 0.005 2.815 0.01
wrdata discharge_sweep.dat v(vout) vheld#branch

* the discharge from 2.8 V
destroy all
save v(vc)
alterparam dis_first=0
alterparam rforce=1e15
reset
tran 50n 700u 0 200n
wrdata discharge.dat v(vc)
.endc
.end
