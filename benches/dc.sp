* VCOM buffer DC error over the input range, both modes
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 vstart=0.15 vstop={vdd - 0.15} vstep=50m vlow=0.5 vhigh={vdd - 0.5}
.csparam vstart={vstart}
.csparam vstop={vstop}
.csparam vstep={vstep}
.csparam vlow={vlow}
.csparam vhigh={vhigh}
vdd vdd 0 {vdd}
vsrc src 0 {vdd/2}
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 {vdd}
ren ensrc en 1k
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n
.dc vsrc {vstart} {vstop} {vstep}

.control
set num_threads=1
save v(src) v(vin) v(vout)
let npoints = floor((vstop - vstart)/vstep + 0.5) + 1
set failed = 0

foreach m 0 1
  if $m = 1
    alterparam mode=1
    reset
  end
  run

  * whole sweep must be there
  let sweep = v(src)
  let n = length(sweep)
  let first = sweep[0]
  let last = sweep[n - 1]
  if n <> npoints | abs(first - vstart) > 1m | abs(last - vstop) > 1m
    echo "dc: mode $m swept $&n of $&npoints points, $&first V to $&last V"
    set failed = 1
  end

  * worst error, whole range and each end
  let error = abs(v(vout) - v(vin)) * 1000
  let low = error * (sweep le vlow + 1m)
  let high = error * (sweep ge vhigh - 1m)
  let worst = vecmax(error)
  let worst_low = vecmax(low)
  let worst_high = vecmax(high)
  if $m = 0
    set lp = $&worst
    set lp_low = $&worst_low
    set lp_high = $&worst_high
  else
    set fast = $&worst
    set fast_low = $&worst_low
    set fast_high = $&worst_high
  end
end

if $failed = 0
  echo "lp_error_mv = $lp"
  echo "lp_low_error_mv = $lp_low"
  echo "lp_high_error_mv = $lp_high"
  echo "fast_error_mv = $fast"
  echo "fast_low_error_mv = $fast_low"
  echo "fast_high_error_mv = $fast_high"
end
.endc
.end
