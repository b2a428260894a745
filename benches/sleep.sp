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

* VDD pin current asleep, each mode, IBIAS on and off
foreach m 0 1
  foreach off 0 1
    alterparam mode=$m
    alterparam ibias_off=$off
    reset
    tran 100n 300u 0 1u
    let idd = vpin#branch * 1e9
    let iref = vref#branch * 1e9
    let run_na = -1
    let run_early_na = -1
    let hold_v = -1
    let ibias_na = -1e6
    meas tran run_na avg idd from=250u to=300u
    meas tran ibias_na avg iref from=250u to=300u
    meas tran run_early_na avg idd from=200u to=250u
    meas tran hold_v find v(xdut.hold) at=300u
    if run_na < 0 | run_early_na < 0 | hold_v < 1.5 | ibias_na < -1e5
      echo "sleep: mode $m, IBIAS off $off: not asleep or not measured"
      set failed = 1
    end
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

if $failed = 0
  echo "idd_na = $&worst_idd"
  echo "leak_na = $&worst_leak"
end
.endc
.end
