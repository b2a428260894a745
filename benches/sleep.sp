* VCOM buffer asleep: VDD pin current and output leakage
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 ibias_off=0 vin=1.65 rforce=1e15
.param t1=10u

* the VDD pin is read through vpin, so the bench's reference and its 10 Gohm stay outside
vdd vdd 0 {vdd}
vpin vdd vdd_pin 0
vsrc src 0 {vin}
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ven ensrc 0 pwl(0 {vdd} {t1} {vdd} {t1 + 100n} 0)
ren ensrc en 1k

* reference exactly 0.5 uA at the pin, turned off after entry in the runs without it, and the
* IBIAS pin read through vref
ib vdd ref pwl(0 0.5u {t1 + 5u} 0.5u {t1 + 5.1u} {ibias_off ? 0 : 0.5u})
rib vdd ref 10g
vref ref ibias 0
xdut vdd_pin 0 vin vout vout ibias mode en vcom_buffer
rl vout vc 200
cl vc 0 1n
.ic v(vc)={vin} v(vout)={vin}

* holds the output in the leakage runs, open otherwise
vforce force 0 {vin}
rforce force vout {rforce}

.control
set num_threads=1
save vpin#branch vref#branch vforce#branch v(xdut.hold)
set failed = 0
let worst_idd = 0
let worst_leak = 0

* Averages come from the running charge read at the window's edges. An avg measure over a window
* outside the run returns 0 instead of failing, and 0 nA would pass.
let window = 50u

* VDD pin current asleep, each mode, IBIAS on and off
foreach m 0 1
  foreach off 0 1
    alterparam mode=$m
    alterparam ibias_off=$off
    reset
    tran 100n 300u 0 1u
    let charge = integ(vpin#branch * 1e9)
    let charge_ref = integ(vref#branch * 1e9)
    let q_early = 1e9
    let q_late = 1e9
    let q_end = 1e9
    let qref_late = 1e9
    let qref_end = 1e9
    let hold_v = -1
    meas tran q_early find charge at=200u
    meas tran q_late find charge at=250u
    meas tran q_end find charge at=300u
    meas tran qref_late find charge_ref at=250u
    meas tran qref_end find charge_ref at=300u
    meas tran hold_v find v(xdut.hold) at=300u
    if q_early > 1e8 | q_late > 1e8 | q_end > 1e8 | qref_late > 1e8 | qref_end > 1e8 | hold_v < 1.5
      echo "sleep: mode $m, IBIAS off $off: not asleep or not measured"
      set failed = 1
    end
    let run_na = (q_end - q_late) / window
    let run_early_na = (q_late - q_early) / window
    let ibias_na = (qref_end - qref_late) / window

    * settled means that the two windows agree to 10% or 0.5 nA
    if abs(run_na - run_early_na) > max(0.5, 0.1 * run_na)
      echo "sleep: mode $m, IBIAS off $off: VDD pin current still moving"
      set failed = 1
    end
    echo "mode $m, IBIAS off $off: VDD pin $&run_na nA, IBIAS pin $&ibias_na nA"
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
  let charge = integ(-vforce#branch * 1e9)
  let q_early = 1e9
  let q_late = 1e9
  let q_end = 1e9
  meas tran q_early find charge at=200u
  meas tran q_late find charge at=250u
  meas tran q_end find charge at=300u
  if q_early > 1e8 | q_late > 1e8 | q_end > 1e8
    echo "sleep: output at $level V: leakage not measured"
    set failed = 1
  end
  let run_na = (q_end - q_late) / window
  let run_early_na = (q_late - q_early) / window
  if abs(run_na - run_early_na) > max(0.05, 0.1 * abs(run_na))
    echo "sleep: output at $level V: leakage still moving"
    set failed = 1
  end
  echo "output held at $level V: $&run_na nA"
  let worst_leak = max(worst_leak, abs(run_na))
end

if $failed = 0
  echo "idd_na = $&worst_idd"
  echo "leak_na = $&worst_leak"
end
.endc
.end
