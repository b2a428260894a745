* VCOM buffer small steps at VIN = 1.65 V, 10 mV and 100 mV up and down, overshoot, both modes
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 cload=1n step_mv=10 window=100u
.param t1=10u t2={t1 + window}
.param low={1.65 - step_mv * 0.5m} high={1.65 + step_mv * 0.5m}
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 {low} {t1} {low} {t1 + 100n} {high} {t2} {high} {t2 + 100n} {low})
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k

* reference exactly 0.5 uA at the pin, 10 Gohm only for a DC path
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 {vdd}
ren ensrc en 1k
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 {cload}
.ic v(vc)={low} v(vout)={low}

.control
set num_threads=1
set failed = 0

* made here, in the constant plot, so that every run below sets the same vector
let worst = -1

foreach m 0 1
  if $m = 0
    set window = 100u
    set t2 = 110u
    set t3 = 210u
    set t2_check = 100u
    set t3_check = 200u
    set tend = 211u
    set tmax = 100n
  else
    set window = 60u
    set t2 = 70u
    set t3 = 130u
    set t2_check = 60u
    set t3_check = 120u
    set tend = 131u
    set tmax = 50n
  end
  let worst = -1

  foreach size 10 100
    alterparam mode=$m
    alterparam step_mv=$size
    alterparam window=$window
    reset
    save v(vc)
    tran 10n $tend 0 $tmax

    let before_up = -1
    let final_up = -1
    let check_up = -1
    let peak = -1
    let final_down = -1
    let check_down = -1
    let trough = 10
    meas tran before_up find v(vc) at=10u
    meas tran final_up find v(vc) at=$t2
    meas tran check_up find v(vc) at=$t2_check
    meas tran peak max v(vc) from=10u to=$t2
    meas tran final_down find v(vc) at=$t3
    meas tran check_down find v(vc) at=$t3_check
    meas tran trough min v(vc) from=$t2 to=$t3

    * each edge must move the electrode by the step within half of it, and be settled to 1% of it
    * 10 us before the next edge
    let step = $size * 1m
    let rise = final_up - before_up
    let fall = final_up - final_down
    if abs(rise - step) > 0.5 * step | abs(fall - step) > 0.5 * step | peak < final_up | trough > final_down
      echo "step: mode $m, $size mV: electrode did not follow the step"
      set failed = 1
    else
      if abs(final_up - check_up) > 0.01 * step | abs(final_down - check_down) > 0.01 * step
        echo "step: mode $m, $size mV: electrode not settled before the next edge"
        set failed = 1
      end
    end
    let up = (peak - final_up) / rise * 100
    let down = (final_down - trough) / fall * 100
    let worst = max(worst, max(up, down))
    set up_{$m}_{$size} = $&up
    set down_{$m}_{$size} = $&down
  end
  set worst_$m = $&worst
end

if $failed = 0
  echo "lp_up_10mv_pct = $up_0_10"
  echo "lp_down_10mv_pct = $down_0_10"
  echo "lp_up_100mv_pct = $up_0_100"
  echo "lp_down_100mv_pct = $down_0_100"
  echo "lp_overshoot_pct = $worst_0"
  echo "fast_up_10mv_pct = $up_1_10"
  echo "fast_down_10mv_pct = $down_1_10"
  echo "fast_up_100mv_pct = $up_1_100"
  echo "fast_down_100mv_pct = $down_1_100"
  echo "fast_overshoot_pct = $worst_1"
end
.endc
.end
