* VCOM buffer quiescent supply current, both modes
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 point=1
vdd vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 {point == 0 ? 0.2 : (point == 1 ? 1.65 : vdd - 0.2)}
rsrc src vin 1k
vmsrc msrc 0 pwl(0 0 10u {mode*vdd})
rmode msrc mode 1k
ib vdd ibias 0.5u
rib vdd ibias 100meg
xdut vdd 0 vin vout vout ibias mode vcom_buffer
rl vout vc 200
cl vc 0 1n

.control
set num_threads=1
save v(vin) v(vout) i(vdd)
set failed = 0

* Low-power mode settles to 0.1 % within 13 us of the ramp at every corner. We run to 100 us and take the
* last 20 us, and the window before it must agree to 0.2 % or the run fails.
foreach m 0 1
  foreach p 0 1 2
    alterparam mode=$m
    alterparam point=$p
    reset
    tran 50n 100u 0 500n

    let idd = -i(vdd) * 1e6
    let idd_late_ua = -1
    let idd_early_ua = -1
    let vout_error_mv = -1
    meas tran idd_late_ua avg idd from=80u to=100u
    meas tran idd_early_ua avg idd from=60u to=80u
    let offset_mv = abs(v(vout) - v(vin)) * 1000
    meas tran vout_error_mv find offset_mv at=100u
    let drift = abs(idd_late_ua - idd_early_ua) / abs(idd_late_ua)
    if idd_late_ua <= 0 | idd_early_ua <= 0 | vout_error_mv < 0
      echo "iq: measure failed at mode $m, point $p"
      set failed = 1
    else
      if drift > 2m | vout_error_mv > 50
        echo "iq: not settled at mode $m, point $p: drift $&drift, output error $&vout_error_mv mV"
        set failed = 1
      end
    end
    echo "mode $m at point $p: $&idd_late_ua uA, output error $&vout_error_mv mV"
    if $m = 0
      set lp_$p = $&idd_late_ua
    else
      set fast_$p = $&idd_late_ua
    end
  end
end

if $failed = 0
  echo "lp_ua = $lp_1"
  echo "lp_ua_low = $lp_0"
  echo "lp_ua_high = $lp_2"
  echo "fast_ua = $fast_1"
  echo "fast_ua_low = $fast_0"
  echo "fast_ua_high = $fast_2"
end
.endc
.end
