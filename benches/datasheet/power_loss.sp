* VCOM buffer losing its supply while it holds the electrode at 2.8 V, both modes
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 t_off=40u t_fall=10u

* supply falling to 0 V in 10 us, read at the VDD pin through vpin
vdd vdd 0 pwl(0 {vdd} {t_off} {vdd} {t_off + t_fall} 0)
vpin vdd vdd_pin 0

* VIN, MODE, EN and the reference come from the same supply and fall with it
vsrc src 0 pwl(0 2.8 {t_off} 2.8 {t_off + t_fall} 0)
rsrc src vin 1k
vmsrc msrc 0 pwl(0 {mode*vdd} {t_off} {mode*vdd} {t_off + t_fall} 0)
rmode msrc mode 1k
ven ensrc 0 pwl(0 {vdd} {t_off} {vdd} {t_off + t_fall} 0)
ren ensrc en 1k

* reference exactly 0.5 uA at the pin until the fall, 10 Gohm only for a DC path
ib vdd ibias pwl(0 0.5u {t_off} 0.5u {t_off + t_fall} 0)
rib vdd ibias 10g
xdut vdd_pin 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n
.ic v(vc)=2.8 v(vout)=2.8

.control
set num_threads=1
set failed = 0

* the supply starts to fall at 40 us and reaches 0 V at 50 us
foreach m 0 1
  alterparam mode=$m
  reset
  save v(vc) v(vout) vpin#branch
  tran 20n 151u 0 50n

  * from the electrode into VOUT, and into the VDD pin
  let out = (v(vc) - v(vout)) / 200
  let out_ua = out * 1e6
  let idd = vpin#branch
  let held = -1
  let after_10u = -1
  let after_100u = -1
  let electrode_charge = -1e9
  let pin_charge = -1e9
  let peak = -1e9
  meas tran held find v(vc) at=40u
  meas tran after_10u find v(vc) at=60u
  meas tran after_100u find v(vc) at=150u
  meas tran electrode_charge integ out from=40u to=150u
  meas tran pin_charge integ idd from=40u to=150u
  meas tran peak max out_ua from=40u to=50u
  if abs(held - 2.8) > 10m
    echo "power_loss: mode $m, electrode not held at 2.8 V before the fall"
    set failed = 1
  end
  if after_10u < 0 | after_100u < 0 | electrode_charge < -1e8 | pin_charge < -1e8 | peak < -1e8
    echo "power_loss: mode $m, not measured"
    set failed = 1
  end
  let electrode_nc = electrode_charge * 1e9
  let pin_nc = pin_charge * 1e9
  set after_10u_$m = $&after_10u
  set after_100u_$m = $&after_100u
  set electrode_nc_$m = $&electrode_nc
  set pin_nc_$m = $&pin_nc
  set peak_$m = $&peak
end

if $failed = 0
  echo "note: the VOUT current is the sum of the output devices' channel and junction currents"
  echo "lp_electrode_10us_v = $after_10u_0"
  echo "lp_electrode_100us_v = $after_100u_0"
  echo "lp_electrode_charge_nc = $electrode_nc_0"
  echo "lp_vdd_pin_charge_nc = $pin_nc_0"
  echo "lp_vout_peak_ua = $peak_0"
  echo "fast_electrode_10us_v = $after_10u_1"
  echo "fast_electrode_100us_v = $after_100u_1"
  echo "fast_electrode_charge_nc = $electrode_nc_1"
  echo "fast_vdd_pin_charge_nc = $pin_nc_1"
  echo "fast_vout_peak_ua = $peak_1"
end
.endc
.end
