* VCOM buffer asleep: VDD pin current, output leakage and a slow enable ramp
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 ibias_off=0 vin=1.65 rforce=1e15
.param en0={vdd} en1=0 en2=0 t1=10u edge=100n t2=1
.csparam t1={t1}
.csparam t2={t2}
.csparam supply={vdd}
.csparam half={vdd/2}

* the VDD pin is read through vpin, so the bench's reference and its 10 Gohm stay outside
vdd vdd 0 {vdd}
vpin vdd vdd_pin 0
vsrc src 0 {vin}
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ven ensrc 0 pwl(0 {en0} {t1} {en0} {t1 + edge} {en1} {t2} {en1} {t2 + edge} {en2})
ren ensrc en 1k

* reference exactly 0.5 uA at the pin, turned off after entry in the runs without it
ib vdd ibias pwl(0 0.5u {t1 + 5u} 0.5u {t1 + 5.1u} {ibias_off ? 0 : 0.5u})
rib vdd ibias 10g
xdut vdd_pin 0 vin vout vout ibias mode en vcom_buffer
rl vout vc 200
cl vc 0 1n
.ic v(vc)={vin} v(vout)={vin}

* holds the output in the leakage runs, open otherwise
vforce force 0 {vin}
rforce force vout {rforce}

.control
set num_threads=1
save vpin#branch vforce#branch v(xdut.hold) v(xdut.xbias.sleep)
set failed = 0
let worst_idd = 0
let worst_leak = 0

* VDD pin current asleep, each mode, IBIAS on and off
foreach m 0 1
  foreach off 0 1
    alterparam mode=$m
    alterparam ibias_off=$off
    reset
    tran 100n 300u 0 1u
    let idd = vpin#branch * 1e9
    let run_na = -1
    let run_early_na = -1
    let hold_v = -1
    meas tran run_na avg idd from=250u to=300u
    meas tran run_early_na avg idd from=200u to=250u
    meas tran hold_v find v(xdut.hold) at=300u
    if run_na < 0 | run_early_na < 0 | hold_v < 1.5
      echo "sleep: mode $m, IBIAS off $off: not asleep or not measured"
      set failed = 1
    end
    * settled means that the two windows agree to 10% or 0.5 nA
    if abs(run_na - run_early_na) > max(0.5, 0.1 * run_na)
      echo "sleep: mode $m, IBIAS off $off: VDD pin current still moving"
      set failed = 1
    end
    echo "mode $m, IBIAS off $off: VDD pin $&run_na nA"
    let worst_idd = max(worst_idd, run_na)
  end
end

* output held by a source at each end of the range, asleep
alterparam mode=0
alterparam ibias_off=0
alterparam rforce=1
foreach level 0.2 2.8
  alterparam vin=$level
  reset
  tran 100n 300u 0 1u
  let leak = -vforce#branch * 1e9
  let run_na = 0
  let run_early_na = 0
  meas tran run_na avg leak from=250u to=300u
  meas tran run_early_na avg leak from=200u to=250u
  if abs(run_na - run_early_na) > max(0.05, 0.1 * abs(run_na))
    echo "sleep: output at $level V: leakage still moving"
    set failed = 1
  end
  echo "output held at $level V: $&run_na nA"
  let worst_leak = max(worst_leak, abs(run_na))
end

* 1 ms enable ramps up and down, with the electrode at VIN
alterparam rforce=1e15
alterparam vin=1.65
alterparam en0=0
alterparam en1=$&supply
alterparam en2=0
alterparam edge=1m
alterparam t2=1.3m
reset
tran 200n 2.4m 0 1u
let idd_ua = vpin#branch * 1e6
let up_peak = -1
let down_peak = -1
let awake = -1
let first = -1
let last = -1
let up_stack = -1
let down_stack = -1
meas tran up_peak max idd_ua from=$&t1 to=$&t2
meas tran awake avg idd_ua from=1.2m to=1.3m
meas tran down_peak max idd_ua from=$&t2 to=2.4m
meas tran first when v(xdut.xbias.sleep)=$&half cross=1
meas tran last when v(xdut.xbias.sleep)=$&half cross=last

* one transition each way: the first crossing wakes, the last sleeps, and both lie on their ramps
if first < t1 | first > t2 | last < t2 | up_peak < 0 | down_peak < 0 | awake < 0
  echo "sleep: enable ramps not measured"
  set failed = 1
else
  * the input stack conducts most just before the trigger snaps over
  let before_up = first - 1u
  let before_down = last - 1u
  meas tran up_stack find idd_ua at=$&before_up
  meas tran down_stack find idd_ua at=$&before_down
  let en_up = (first - t1) / 1m * supply
  let en_down = supply - (last - t2) / 1m * supply
end

if $failed = 0
  echo "idd_na = $&worst_idd"
  echo "leak_na = $&worst_leak"
  echo "ramp_up_peak_ua = $&up_peak"
  echo "ramp_down_peak_ua = $&down_peak"
  echo "ramp_up_stack_ua = $&up_stack"
  echo "ramp_down_stack_ua = $&down_stack"
  echo "ramp_awake_ua = $&awake"
  echo "threshold_up_v = $&en_up"
  echo "threshold_down_v = $&en_down"
end
.endc
.end
