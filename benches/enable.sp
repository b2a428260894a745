* VCOM buffer enable ramps of 1 ms, up and down, with the electrode at VIN
.include $ROOT/cells/vcom_buffer.spice
.param t1=10u t2=1.3m
.csparam t1={t1}
.csparam t2={t2}
.csparam supply={vdd}
.csparam half={vdd/2}

* the VDD pin is read through vpin
vdd vdd 0 {vdd}
vpin vdd vdd_pin 0
vsrc src 0 1.65
rsrc src vin 1k
* The source's own 100 pF also keeps the snap of the trigger from stalling the time step at VIN, which
* 10 pF did not at ff_3v6_m20c.
csrc vin 0 100p
vmsrc msrc 0 0
rmode msrc mode 1k
ven ensrc 0 pwl(0 0 {t1} 0 {t1 + 1m} {vdd} {t2} {vdd} {t2 + 1m} 0)
ren ensrc en 1k

* reference exactly 0.5 uA at the pin, 10 Gohm only for a DC path
ib vdd ibias 0.5u
rib vdd ibias 10g
xdut vdd_pin 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n
.ic v(vc)=1.65 v(vout)=1.65

.control
set num_threads=1
save vpin#branch v(xdut.xbias.sleep)
set failed = 0
tran 100n 2.4m 0 0.5u

let idd_ua = vpin#branch * 1e6
let up_peak = -1
let down_peak = -1
let awake = -1
let first = -1
let last = -1
let before_up_ua = -1
let before_down_ua = -1
meas tran up_peak max idd_ua from=$&t1 to=$&t2
meas tran awake avg idd_ua from=1.2m to=1.3m
meas tran down_peak max idd_ua from=$&t2 to=2.4m
meas tran first when v(xdut.xbias.sleep)=$&half cross=1
meas tran last when v(xdut.xbias.sleep)=$&half cross=last

* one transition each way: the first crossing wakes, the last sleeps, and both lie on their ramps
if first < t1 | first > t2 | last < t2 | up_peak < 0 | down_peak < 0 | awake <= 0
  echo "enable: ramps not measured"
  set failed = 1
else
  * the input stack conducts most just before the trigger snaps over, asleep on the way up and
  * awake on the way down
  let at_up = first - 1u
  let at_down = last - 1u
  meas tran before_up_ua find idd_ua at=$&at_up
  meas tran before_down_ua find idd_ua at=$&at_down
  let stack_up = before_up_ua
  let stack_down = before_down_ua - awake
  let en_up = (first - t1) / 1m * supply
  let en_down = supply - (last - t2) / 1m * supply
end

if $failed = 0
  echo "peak_up_ua = $&up_peak"
  echo "peak_down_ua = $&down_peak"
  echo "awake_ua = $&awake"
  echo "stack_up_ua = $&stack_up"
  echo "stack_down_ua = $&stack_down"
  echo "threshold_up_v = $&en_up"
  echo "threshold_down_v = $&en_down"
end
.endc
.end
