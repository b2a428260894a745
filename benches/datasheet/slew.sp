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
xdut vdd 0 vin vout vout ibias mode en vcom_buffer
rl vout vc 200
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
    save v(vc)
    tran 20n 310u 0 100n
  else
    alterparam t2=60u
    set t2 = 60u
    reset
    save v(vc)
    tran 10n 110u 0 50n
  end

  let rise_low = -1
  let rise_high = -1
  let fall_high = -1
  let fall_low = -1
  meas tran rise_low when v(vc)=$&low rise=1 from=10u to=$t2
  meas tran rise_high when v(vc)=$&high rise=1 from=10u to=$t2
  meas tran fall_high when v(vc)=$&high fall=1 from=$t2
  meas tran fall_low when v(vc)=$&low fall=1 from=$t2
  if rise_low < 10u | rise_high <= rise_low | fall_high < $t2 | fall_low <= fall_high
    echo "slew: mode $m, an edge did not pass 10% and 90% of the step"
    set failed = 1
  else
    let rise = (high - low) / (rise_high - rise_low) / 1e6
    let fall = (high - low) / (fall_low - fall_high) / 1e6
    let slower = min(rise, fall)
    set rise_$m = $&rise
    set fall_$m = $&fall
    set slower_$m = $&slower
  end
end

if $failed = 0
  echo "lp_rise_v_per_us = $rise_0"
  echo "lp_fall_v_per_us = $fall_0"
  echo "lp_v_per_us = $slower_0"
  echo "fast_rise_v_per_us = $rise_1"
  echo "fast_fall_v_per_us = $fall_1"
  echo "fast_v_per_us = $slower_1"
end
.endc
.end
