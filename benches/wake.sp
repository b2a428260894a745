* VCOM buffer wake-up from a discharged electrode, both modes, with DIS high as a discharge ends
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 t_en=20u
.csparam t_en={t_en}
vdd vdd 0 {vdd}
vsrc src 0 2.8
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ven ensrc 0 pwl(0 0 {t_en} 0 {t_en + 100n} {vdd})
ren ensrc en 1k
* DIS high throughout: the electrode is discharged while asleep, and EN rising ends the discharge
vdsrc dsrc 0 {vdd}
rdis dsrc dis 1k

* reference exactly 0.5 uA at the pin, 10 Gohm only for a DC path
ib vdd ibias 0.5u
rib vdd ibias 10g
xdut vdd 0 vin vout vout ibias mode en dis vcom_buffer
rl vout vc 200
cl vc 0 1n
.ic v(vc)=0 v(vout)=0

.control
set num_threads=1
save v(vc) v(vin) v(en) v(xdut.hold) v(xdut.vbn) v(xdut.vbp)
set failed = 0

foreach m 0 1
  alterparam mode=$m
  reset
  if $m = 0
    tran 20n 140u 0 100n
  else
    tran 10n 60u 0 50n
  end

  let error = abs(v(vc) - v(vin))
  let t_settled = -1
  let t_release = -1
  let start_mv = -1
  meas tran t_settled when error=10m cross=last from=$&t_en
  meas tran t_release when v(xdut.hold)=1.5 fall=1 from=$&t_en
  meas tran start_mv find v(vc) at=$&t_en
  * the electrode must still be discharged when EN rises, and must end settled
  let end_error = error[length(error) - 1]
  if t_settled <= t_en | t_release <= t_en | start_mv > 10m | end_error > 10m
    echo "wake: mode $m did not wake and settle"
    set failed = 1
  else
    let wake_us = (t_settled - t_en) * 1e6
    let release_us = (t_release - t_en) * 1e6
    if $m = 0
      set lp = $&wake_us
      set lp_release = $&release_us
    else
      set fast = $&wake_us
      set fast_release = $&release_us
    end
  end
end

if $failed = 0
  echo "lp_us = $lp"
  echo "fast_us = $fast"
  echo "lp_release_us = $lp_release"
  echo "fast_release_us = $fast_release"
end
.endc
.end
