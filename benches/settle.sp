* VCOM buffer settling, 0.2 V to 2.8 V and back, both modes
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 t1=10u t2=160u tend=310u iref=0.5u
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 0.2 {t1} 0.2 {t1+100n} 2.8 {t2} 2.8 {t2+100n} 0.2)
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ib vdd ibias {iref}
rib vdd ibias 10g
ven ensrc 0 {vdd}
ren ensrc en 1k
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n
.ic v(vc)=0.2 v(vout)=0.2
.control
set num_threads=1
save v(vc) v(vin)

* low-power
tran 20n 310u 0 100n
let err_r = abs(v(vc) - 2.8)
let err_f = abs(v(vc) - 0.2)
let tr = -1
let tf = -1
meas tran tr when err_r=10m cross=last from=10u to=160u
meas tran tf when err_f=10m cross=last from=160u to=310u
if tr > 0 & tf > 0
  let lp = max(tr - 10u, tf - 160u) * 1e6
  let lp_rise = (tr - 10u) * 1e6
  let lp_fall = (tf - 160u) * 1e6
  echo "lp_us = $&lp"
  echo "lp_rise_us = $&lp_rise"
  echo "lp_fall_us = $&lp_fall"
else
  echo "settle: low-power edge never settled"
end

* fast
alterparam mode=1
alterparam t2=60u
reset
tran 10n 110u 0 50n
let err_r = abs(v(vc) - 2.8)
let err_f = abs(v(vc) - 0.2)
let tr = -1
let tf = -1
meas tran tr when err_r=10m cross=last from=10u to=60u
meas tran tf when err_f=10m cross=last from=60u to=110u
if tr > 0 & tf > 0
  let fast = max(tr - 10u, tf - 60u) * 1e6
  let fast_rise = (tr - 10u) * 1e6
  let fast_fall = (tf - 60u) * 1e6
  echo "fast_us = $&fast"
  echo "fast_rise_us = $&fast_rise"
  echo "fast_fall_us = $&fast_fall"
else
  echo "settle: fast edge never settled"
end
.endc
.end
