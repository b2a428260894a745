* VCOM buffer whole-circuit run, supply ramp through sleep to mode changes, ending with a discharge
.include $ROOT/cells/vcom_buffer.spice

* event times
.param edge=100n
.param t_supply=20u
.param t_bias={t_supply + 30u} t_bias_ramp=5u
.param hold_lp=60u hold_fast=30u sleep=20u
.param t_low={t_bias + t_bias_ramp + hold_lp}
.param t_high={t_low + hold_lp}
.param t_mid={t_high + hold_lp}
.param t_sleep={t_mid + hold_lp}
.param t_wake={t_sleep + sleep}
.param t_fast={t_wake + hold_lp}
.param t_fast_low={t_fast + hold_fast}
.param t_fast_high={t_fast_low + hold_fast}
.param t_back={t_fast_high + hold_fast}
.param t_slow={t_back + hold_fast}
.param t_end={t_slow + hold_lp}
.param t_dis={t_end + 5u} t_stop={t_dis + 400u}

* hold ends
.csparam t_low={t_low}
.csparam t_high={t_high}
.csparam t_mid={t_mid}
.csparam t_sleep={t_sleep}
.csparam t_fast={t_fast}
.csparam t_fast_low={t_fast_low}
.csparam t_fast_high={t_fast_high}
.csparam t_back={t_back}
.csparam t_slow={t_slow}
.csparam t_end={t_end}
.csparam t_dis={t_dis}
.csparam t_stop={t_stop}

vdd vdd 0 pwl(0 0 {t_supply} {vdd})

vsrc src 0 pwl(0 1.0
+ {t_low} 1.0 {t_low + edge} 0.2
+ {t_high} 0.2 {t_high + edge} {vdd - 0.2}
+ {t_mid} {vdd - 0.2} {t_mid + edge} {vdd/2}
+ {t_sleep + 5u} {vdd/2} {t_sleep + 5u + edge} 2.0
+ {t_fast_low} 2.0 {t_fast_low + edge} 0.3
+ {t_fast_high} 0.3 {t_fast_high + edge} {vdd - 0.3}
+ {t_back} {vdd - 0.3} {t_back + edge} 1.0)
rsrc src vin 1k
* the source's own 10 pF, which also keeps the time step from stalling while VDD ramps up under VIN
csrc vin 0 10p

vmsrc msrc 0 pwl(0 0 {t_fast} 0 {t_fast + edge} {vdd} {t_slow} {vdd} {t_slow + edge} 0)
rmode msrc mode 1k

* EN rises with the supply, and VIN moves while the buffer sleeps. At the end EN falls and DIS
* rises 5 us later, which discharges the electrode.
vensrc ensrc 0 pwl(0 0 {t_supply} {vdd} {t_sleep} {vdd} {t_sleep + edge} 0 {t_wake} 0 {t_wake + edge} {vdd}
+ {t_end} {vdd} {t_end + edge} 0)
ren ensrc en 1k
vdsrc dsrc 0 pwl(0 0 {t_dis} 0 {t_dis + edge} {vdd})
rdis dsrc dis 1k

* IBIAS arrives after the supply
ib vdd ibias pwl(0 0 {t_bias} 0 {t_bias + t_bias_ramp} 0.5u)
rib vdd ibias 10g

xdut vdd 0 vin vout vout ibias mode en dis vcom_buffer
rl vout vc 200
cl vc 0 1n

.control
set num_threads=1
save v(vc) v(vin)
tran 20n $&t_stop 0 200n

let error = abs(v(vc) - v(vin)) * 1000
foreach n 1 2 3 4 5 6 7 8 9 10
  let hold$n = -1
end

* each hold ends where the next edge starts
* hold1 is the start-up at 1.0 V, hold2 to hold4 low-power at 0.2 V, VDD - 0.2 V and VDD/2,
* hold5 low-power at 2.0 V after a sleep, hold6 fast at 2.0 V, hold7 to hold9 fast at 0.3 V,
* VDD - 0.3 V and 1.0 V, hold10 low-power at 1.0 V
meas tran hold1 find error at=$&t_low
meas tran hold2 find error at=$&t_high
meas tran hold3 find error at=$&t_mid
meas tran hold4 find error at=$&t_sleep
meas tran hold5 find error at=$&t_fast
meas tran hold6 find error at=$&t_fast_low
meas tran hold7 find error at=$&t_fast_high
meas tran hold8 find error at=$&t_back
meas tran hold9 find error at=$&t_slow
meas tran hold10 find error at=$&t_end
* the discharge at the end, to 10 mV at the capacitor node
let t_discharged = -1
meas tran t_discharged when v(vc)=10m fall=1 from=$&t_dis

* a failed meas keeps the sentinel, and then nothing is printed
let worst = 0
set failed = 0
foreach n 1 2 3 4 5 6 7 8 9 10
  let value = hold$n
  if value < 0
    echo "function: hold $n not measured"
    set failed = 1
  end
  if value > worst
    let worst = value
  end
end

if t_discharged <= t_dis
  echo "function: the electrode did not discharge"
  set failed = 1
end

if $failed = 0
  let discharge_us = (t_discharged - t_dis) * 1e6
  echo "discharge_us = $&discharge_us"
  foreach n 1 2 3 4 5 6 7 8 9 10
    let value = hold$n
    echo hold{$n}_mv = $&value
  end
  echo "error_mv = $&worst"
end
.endc
.end
