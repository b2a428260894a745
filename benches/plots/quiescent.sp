* VCOM buffer quiescent supply current at VIN = 1.65 V, both modes
.param mode=0
vdd vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 1.65
rsrc src vin 1k
vmsrc msrc 0 pwl(0 0 10u {mode*vdd})
rmode msrc mode 1k
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 pwl(0 0 10u {vdd})
ren ensrc en 1k
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n

.control
set num_threads=1
save v(vin) v(vout) i(vdd)
let failed = 0
let lp_ua = -1
let fast_ua = -1

* As in the sign-off bench, we average the last 20 us of a 150 us run, and the 20 us before
* must agree to 0.2 % with the output within 50 mV of VIN, or the run fails.
let mode_value = 0
foreach name lp fast
  alterparam mode=$&mode_value
  reset
  tran 50n 150u 0 500n

  let idd = -i(vdd) * 1e6
  let late_ua = -1
  let early_ua = -1
  let error_mv = -1
  meas tran late_ua avg idd from=130u to=150u
  meas tran early_ua avg idd from=110u to=130u
  let offset_mv = abs(v(vout) - v(vin)) * 1000
  meas tran error_mv find offset_mv at=150u
  if late_ua <= 0 | early_ua <= 0 | error_mv < 0
    echo "quiescent: measure failed in $name mode"
    let failed = 1
  else
    let drift = abs(late_ua - early_ua) / late_ua
    if drift > 2m | error_mv > 50
      echo "quiescent: not settled in $name mode, drift $&drift, output error $&error_mv mV"
      let failed = 1
    end
  end
  let {$name}_ua = late_ua
  echo "$name mode: $&late_ua uA, output error $&error_mv mV"
  destroy all
  let mode_value = mode_value + 1
end

if failed = 1
  quit 1
end
echo $&lp_ua $&fast_ua > quiescent.dat
echo "lp_ua = $&lp_ua"
echo "fast_ua = $&fast_ua"
quit 0
.endc
.end
