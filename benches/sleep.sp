* VCOM buffer asleep: VDD pin current and output leakage
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 ibias_off=0 open_pins=0 vin=1.65 rforce=1e15
.param t1=10u

* the VDD pin is read through vpin, so the bench's reference and its 10 Gohm stay outside
vdd vdd 0 {vdd}
vpin vdd vdd_pin 0
vsrc src 0 {vin}
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ven ensrc 0 pwl(0 {vdd} {t1} {vdd} {t1 + 100n} 0)

* EN and DIS each through a 1 kohm switch. In the open-pin run EN is let go once it is low, DIS is
* never driven, and each pin takes 10 nA from the supply, a leakage well above that of the pad's
* diodes, which only the keepers hold against once IBIAS is off.
.model pin_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
ven_on en_on 0 pwl(0 1 {t1 + 2u} 1 {t1 + 2.1u} {open_pins ? 0 : 1})
sen ensrc en en_on 0 pin_switch
vdis dis_on 0 {open_pins ? 0 : 1}
sdis 0 dis dis_on 0 pin_switch
ileak_en vdd en {open_pins ? 10n : 0}
ileak_dis vdd dis {open_pins ? 10n : 0}

* reference exactly 0.5 uA at the pin, turned off after entry in the runs without it, and the
* IBIAS pin read through vref
ib vdd ref pwl(0 0.5u {t1 + 5u} 0.5u {t1 + 5.1u} {ibias_off ? 0 : 0.5u})
rib vdd ref 10g
vref ref ibias 0
xdut vdd_pin 0 vin vout vout ibias mode en dis vcom_buffer
rl vout vc 200
cl vc 0 1n
.ic v(vc)={vin} v(vout)={vin}

* holds the output in the leakage runs, open otherwise
vforce force 0 {vin}
rforce force vout {rforce}

.control
set num_threads=1
save vpin#branch vref#branch vforce#branch v(xdut.hold) v(xdut.dchg) v(en) v(dis)
set failed = 0
let worst_idd = 0
let worst_leak = 0

* Averages come from the running charge read at the window's edges. An avg measure over a window
* outside the run returns 0 instead of failing, and 0 nA would pass.
let window = 50u

* VDD pin current asleep, each mode, IBIAS on and off, and then low-power with IBIAS off and the
* EN and DIS pins open
foreach run 0 1 2 3 4
  set m = 0
  set off = 0
  set open = 0
  if $run = 1
    set off = 1
  end
  if $run = 2
    set m = 1
  end
  if $run = 3
    set m = 1
    set off = 1
  end
  if $run = 4
    set off = 1
    set open = 1
  end
  alterparam mode=$m
  alterparam ibias_off=$off
  alterparam open_pins=$open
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
  let en_v = 99
  let dis_v = 99
  let dchg_v = 99
  meas tran en_v find v(en) at=300u
  meas tran dis_v find v(dis) at=300u
  meas tran dchg_v find v(xdut.dchg) at=300u
  if q_early > 1e8 | q_late > 1e8 | q_end > 1e8 | qref_late > 1e8 | qref_end > 1e8 | hold_v < 1.5
    echo "sleep: mode $m, IBIAS off $off, pins open $open: not asleep or not measured"
    set failed = 1
  end
  * asleep and holding: both pins low and the discharge switch off
  if en_v > 0.5 | dis_v > 0.5 | dchg_v > 0.5
    echo "sleep: mode $m, IBIAS off $off, pins open $open: EN $&en_v V, DIS $&dis_v V, DCHG $&dchg_v V"
    set failed = 1
  end
  let run_na = (q_end - q_late) / window
  let run_early_na = (q_late - q_early) / window
  let ibias_na = (qref_end - qref_late) / window

  * settled means that the two windows agree to 10% or 0.5 nA
  if abs(run_na - run_early_na) > max(0.5, 0.1 * run_na)
    echo "sleep: mode $m, IBIAS off $off, pins open $open: VDD pin current still moving"
    set failed = 1
  end
  echo "mode $m, IBIAS off $off, pins open $open: VDD pin $&run_na nA, IBIAS pin $&ibias_na nA"
  let worst_idd = max(worst_idd, run_na)
end

* output held by a source at each end of the range, asleep
alterparam mode=0
alterparam ibias_off=0
alterparam open_pins=0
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
