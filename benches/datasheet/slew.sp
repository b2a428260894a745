* VCOM buffer slew rate at the electrode, 0.2 V to 2.8 V and back, both modes
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 t1=10u t2=160u
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 0.2 {t1} 0.2 {t1+100n} 2.8 {t2} 2.8 {t2+100n} 0.2)
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k

* reference exactly 0.5 uA at the pin, 10 Gohm only for a DC path
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 {vdd}
ren ensrc en 1k
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer
vload vout load 0
rl load vc 200
cl vc 0 1n
.ic v(vc)=0.2 v(vout)=0.2

.control
set num_threads=1
set failed = 0

* 10% and 90% of the 2.6 V step
let low = 0.2 + 0.1 * 2.6
let high = 0.2 + 0.9 * 2.6

foreach m 0 1
  alterparam mode=$m
  if $m = 0
    alterparam t2=160u
    set t2 = 160u
    reset
    save v(vc) v(xdut.gp) v(xdut.gn) vload#branch
    tran 20n 310u 0 100n
  else
    alterparam t2=60u
    set t2 = 60u
    reset
    save v(vc) v(xdut.gp) v(xdut.gn) vload#branch
    tran 10n 110u 0 50n
  end

  * output current magnitude, uA
  let drive = abs(vload#branch) * 1e6

  * edge times at 10%, 50% and 90%
  let rise_low = -1
  let rise_high = -1
  let fall_high = -1
  let fall_low = -1
  meas tran rise_low when v(vc)=$&low rise=1 from=10u to=$t2
  meas tran rise_high when v(vc)=$&high rise=1 from=10u to=$t2
  meas tran fall_high when v(vc)=$&high fall=1 from=$t2
  meas tran fall_low when v(vc)=$&low fall=1 from=$t2
  let rise_mid = -1
  let fall_mid = -1
  meas tran rise_mid when v(vc)=1.5 rise=1 from=10u to=$t2
  meas tran fall_mid when v(vc)=1.5 fall=1 from=$t2

  * driving gate at rest and as the electrode passes 1.5 V
  let rise_rest = -1e6
  let rise_gate = -1e6
  let fall_rest = -1e6
  let fall_gate = -1e6
  meas tran rise_rest find v(xdut.gp) at=10u
  meas tran rise_gate find v(xdut.gp) at=$&rise_mid
  meas tran fall_rest find v(xdut.gn) at=$t2
  meas tran fall_gate find v(xdut.gn) at=$&fall_mid

  * output current between 10% and 90%, and over the whole edge
  let rise_least = -1
  let rise_most = -1
  let rise_peak = -1
  let fall_least = -1
  let fall_most = -1
  let fall_peak = -1
  meas tran rise_least min drive from=$&rise_low to=$&rise_high
  meas tran rise_most max drive from=$&rise_low to=$&rise_high
  meas tran rise_peak max drive from=10u to=$t2
  meas tran fall_least min drive from=$&fall_high to=$&fall_low
  meas tran fall_most max drive from=$&fall_high to=$&fall_low
  meas tran fall_peak max drive from=$t2

  if rise_low < 10u | rise_high <= rise_low | fall_high < $t2 | fall_low <= fall_high
    echo "slew: mode $m, an edge did not pass 10% and 90% of the step"
    set failed = 1
  end
  if rise_mid <= rise_low | rise_mid >= rise_high | fall_mid <= fall_high | fall_mid >= fall_low
    echo "slew: mode $m, an edge did not pass 1.5 V between 10% and 90% of the step"
    set failed = 1
  end
  if rise_rest < -1e5 | rise_gate < -1e5 | fall_rest < -1e5 | fall_gate < -1e5
    echo "slew: mode $m, a driving gate was not measured"
    set failed = 1
  end

  * a min or max over a window outside the run reads 0, so 0 fails as well
  if rise_least <= 0 | rise_most <= 0 | rise_peak <= 0 | fall_least <= 0 | fall_most <= 0 | fall_peak <= 0
    echo "slew: mode $m, the output current was not measured"
    set failed = 1
  end

  if $failed = 0
    let rise = (high - low) / (rise_high - rise_low) / 1e6
    let fall = (high - low) / (fall_low - fall_high) / 1e6
    let slower = min(rise, fall)
    set rise_$m = $&rise
    set fall_$m = $&fall
    set slower_$m = $&slower

    * GP falls on the rising edge and GN rises on the falling edge
    let rise_move = rise_rest - rise_gate
    let fall_move = fall_gate - fall_rest
    set rise_gate_$m = $&rise_move
    set fall_gate_$m = $&fall_move
    set rise_least_$m = $&rise_least
    set rise_most_$m = $&rise_most
    set rise_peak_$m = $&rise_peak
    set fall_least_$m = $&fall_least
    set fall_most_$m = $&fall_most
    set fall_peak_$m = $&fall_peak
  end
end

if $failed = 0
  echo "lp_rise_v_per_us = $rise_0"
  echo "lp_fall_v_per_us = $fall_0"
  echo "lp_v_per_us = $slower_0"
  echo "lp_rise_gate_v = $rise_gate_0"
  echo "lp_rise_current_min_ua = $rise_least_0"
  echo "lp_rise_current_max_ua = $rise_most_0"
  echo "lp_rise_current_peak_ua = $rise_peak_0"
  echo "lp_fall_gate_v = $fall_gate_0"
  echo "lp_fall_current_min_ua = $fall_least_0"
  echo "lp_fall_current_max_ua = $fall_most_0"
  echo "lp_fall_current_peak_ua = $fall_peak_0"
  echo "fast_rise_v_per_us = $rise_1"
  echo "fast_fall_v_per_us = $fall_1"
  echo "fast_v_per_us = $slower_1"
  echo "fast_rise_gate_v = $rise_gate_1"
  echo "fast_rise_current_min_ua = $rise_least_1"
  echo "fast_rise_current_max_ua = $rise_most_1"
  echo "fast_rise_current_peak_ua = $rise_peak_1"
  echo "fast_fall_gate_v = $fall_gate_1"
  echo "fast_fall_current_min_ua = $fall_least_1"
  echo "fast_fall_current_max_ua = $fall_most_1"
  echo "fast_fall_current_peak_ua = $fall_peak_1"
end
.endc
.end
