* VCOM buffer power-on from 0 V, EN tied to the supply and EN held low, both modes
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 en_high=1 start=0 t_ramp=100u

* supply ramp, read at the VDD pin through vpin
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vpin vdd vdd_pin 0

* VIN at half the final supply, and MODE and EN on copies of the ramp, each through 1 kohm
vsrc src 0 {vdd/2}
rsrc src vin 1k
vmsrc msrc 0 pwl(0 0 {t_ramp} {mode*vdd})
rmode msrc mode 1k
ven ensrc 0 pwl(0 0 {t_ramp} {en_high*vdd})
ren ensrc en 1k

* reference exactly 0.5 uA at the pin from the start, 10 Gohm only for a DC path
ib vdd ibias 0.5u
rib vdd ibias 10g
xdut vdd_pin 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n
* only the electrode is set, so that VOUT starts where the unpowered buffer puts it
.ic v(vc)={start}

.control
set num_threads=1
set failed = 0

foreach m 0 1
  alterparam mode=$m

  * EN tied to the supply, electrode from 0 V
  alterparam en_high=1
  alterparam start=0
  reset
  save v(vdd) v(vin) v(vc) vpin#branch
  tran 20n 300u 0 100n
  let supply_90 = 0.9 * v(vdd)[length(v(vdd)) - 1]
  let error = abs(v(vc) - v(vin))
  let above = (v(vc) - v(vin)) * 1000
  let idd = vpin#branch * 1e6
  let t_supply = -1
  let t_settled = -1
  let supply_settled = -1
  let overshoot = -1e6
  let peak = -1e6
  let reverse = 1e6
  meas tran t_supply when v(vdd)=$&supply_90 rise=1
  meas tran t_settled when error=10m cross=last
  meas tran overshoot max above
  meas tran peak max idd
  meas tran reverse min idd
  if t_settled > 0
    meas tran supply_settled find v(vdd) at=$&t_settled
  end
  let end_error = error[length(error) - 1]
  if t_supply <= 0 | t_settled <= 0 | supply_settled < 0 | end_error > 10m | overshoot < -1e5 | peak < -1e5 | reverse > 1e5
    echo "power_on: mode $m, EN high: electrode never settled at VIN"
    set failed = 1
  else
    * negative when the electrode settles before the supply reaches 90%
    let settle_us = (t_settled - t_supply) * 1e6
    let reverse = -reverse
    set on_settle_$m = $&settle_us
    set on_settle_vdd_$m = $&supply_settled
    set on_overshoot_$m = $&overshoot
    set on_peak_$m = $&peak
    set on_reverse_$m = $&reverse
  end

  * EN held low, electrode charged to 1.65 V
  alterparam en_high=0
  alterparam start=1.65
  reset
  save v(vc) vpin#branch
  tran 20n 300u 0 100n
  let move = abs(v(vc) - 1.65) * 1000
  let idd = vpin#branch * 1e6
  let largest = -1
  let peak = -1e6
  let reverse = 1e6
  meas tran largest max move
  meas tran peak max idd
  meas tran reverse min idd
  if largest < 0 | peak < -1e5 | reverse > 1e5
    echo "power_on: mode $m, EN low: not measured"
    set failed = 1
  else
    let reverse = -reverse
    set off_move_$m = $&largest
    set off_peak_$m = $&peak
    set off_reverse_$m = $&reverse
  end
end

* VDD pin current: peak into the pin, and reverse peak out of it
if $failed = 0
  echo "lp_on_settle_us = $on_settle_0"
  echo "lp_on_settle_vdd_v = $on_settle_vdd_0"
  echo "lp_on_overshoot_mv = $on_overshoot_0"
  echo "lp_on_peak_ua = $on_peak_0"
  echo "lp_on_reverse_peak_ua = $on_reverse_0"
  echo "lp_off_move_mv = $off_move_0"
  echo "lp_off_peak_ua = $off_peak_0"
  echo "lp_off_reverse_peak_ua = $off_reverse_0"
  echo "fast_on_settle_us = $on_settle_1"
  echo "fast_on_settle_vdd_v = $on_settle_vdd_1"
  echo "fast_on_overshoot_mv = $on_overshoot_1"
  echo "fast_on_peak_ua = $on_peak_1"
  echo "fast_on_reverse_peak_ua = $on_reverse_1"
  echo "fast_off_move_mv = $off_move_1"
  echo "fast_off_peak_ua = $off_peak_1"
  echo "fast_off_reverse_peak_ua = $off_reverse_1"
end
.endc
.end
