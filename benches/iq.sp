* VCOM buffer quiescent supply current, both modes
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 point=1 open=0 iref=0.5u
vdd vdd 0 pwl(0 0 10u {vdd})
vsrc src 0 {point == 0 ? 0.2 : (point == 1 ? 1.65 : vdd - 0.2)}
rsrc src vin 1k
* the source's own 10 pF, which also keeps the time step from stalling while VDD ramps up under VIN
csrc vin 0 10p
vmsrc msrc 0 pwl(0 0 10u {open ? vdd/2 : mode*vdd})
rmode msrc mdrv 1k

* open MODE: driven to mid-supply, then let go at 20 us
smode mdrv mode mctl 0 release
vmctl mctl 0 pwl(0 1 20u 1 20.1u {1 - open})
.model release sw vt=0.5 vh=0.1 ron=1 roff=1e15
ib vdd ibias {iref}
rib vdd ibias 10g
ven ensrc 0 pwl(0 0 10u {vdd})
ren ensrc en 1k
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n

.control
set num_threads=1
save v(vin) v(vout) i(vdd) v(mode)
set failed = 0

* From power-up the low-power output slews the electrode from 0 V at about 50 uA and settles within
* 60 us, mismatch samples included. We run to 150 us and take the last 20 us, and the window before it
* must agree to 0.2 % or the run fails.
foreach m 0 1
  foreach p 0 1 2
    alterparam mode=$m
    alterparam point=$p
    reset
    tran 50n 150u 0 500n

    let idd = -i(vdd) * 1e6
    let idd_late_ua = -1
    let idd_early_ua = -1
    let vout_error_mv = -1
    meas tran idd_late_ua avg idd from=130u to=150u
    meas tran idd_early_ua avg idd from=110u to=130u
    let offset_mv = abs(v(vout) - v(vin)) * 1000
    meas tran vout_error_mv find offset_mv at=150u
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

* MODE left open from mid-supply must fall to low-power
alterparam mode=0
alterparam point=1
alterparam open=1
reset
tran 50n 150u 0 500n
let idd = -i(vdd) * 1e6
let open_ua = -1
* MODE settles a few nV either side of VSS, so the failing start value is far above it
let open_mode_v = 99
meas tran open_ua avg idd from=130u to=150u
meas tran open_mode_v find v(mode) at=150u
if open_ua <= 0 | open_mode_v > 0.5
  echo "iq: MODE open did not fall to low-power, or a measure failed"
  set failed = 1
end
echo "MODE open: $&open_ua uA, MODE at $&open_mode_v V"

if $failed = 0
  echo "open_ua = $&open_ua"
  echo "open_mode_v = $&open_mode_v"
  echo "lp_ua = $lp_1"
  echo "lp_ua_low = $lp_0"
  echo "lp_ua_high = $lp_2"
  echo "fast_ua = $fast_1"
  echo "fast_ua_low = $fast_0"
  echo "fast_ua_high = $fast_2"
end
.endc
.end
