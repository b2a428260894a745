* VCOM buffer asleep, discharging the electrode through RDIS when DIS rises
.include $ROOT/cells/vcom_buffer.spice
.param vstart=2.8 t_dis=20u t_end=700u
.csparam t_dis={t_dis}
.csparam t_end={t_end}
.csparam vdd_level={vdd}

vdd vdd 0 {vdd}
vsrc src 0 1.65
rsrc src vin 1k
* asleep from the start, low-power mode
vmsrc msrc 0 0
rmode msrc mode 1k
ven ensrc 0 0
ren ensrc en 1k
vdsrc dsrc 0 pwl(0 0 {t_dis} 0 {t_dis + 100n} {vdd})
rdis dsrc dis 1k

* reference exactly 0.5 uA at the pin, 10 Gohm only for a DC path
ib vdd ibias 0.5u
rib vdd ibias 10g
xdut vdd 0 vin vout vout ibias mode en dis vcom_buffer
* the current out of VOUT is read through vpad
vpad vout vload 0
rl vload vc 200
cl vc 0 1n
.ic v(vc)={vstart} v(vout)={vstart} v(vload)={vstart}

.control
set num_threads=1
save v(vc) vpad#branch v(xdut.hold)
set failed = 0
let worst_time = 0
let worst_peak = 0
let row_time = -1

* from 2.8 V, the row's case, and from VDD - 0.15 V, where the current is largest
foreach k 0 1
  if $k = 1
    let level = vdd_level - 0.15
  else
    let level = 2.8
  end
  alterparam vstart=$&level
  reset
  tran 50n $&t_end 0 200n

  * current flowing out of the VOUT pin into the load, in uA
  let iout = -vpad#branch * 1e6
  let before = -1
  let asleep = -1
  let t_done = -1
  let peak = -1
  meas tran before find v(vc) at=$&t_dis
  meas tran asleep find v(xdut.hold) at=$&t_dis
  meas tran t_done when v(vc)=10m fall=1 from=$&t_dis
  meas tran peak max iout from=$&t_dis to=$&t_end
  * the electrode must have held until DIS rose, and a peak of no current is no measurement
  if before < level - 10m | asleep < 1.5 | t_done <= t_dis | peak < 1
    echo "discharge: from $&level V not measured"
    set failed = 1
  else
    let time_us = (t_done - t_dis) * 1e6
    echo "from $&before V: $&time_us us to 10 mV, peak $&peak uA"
    let worst_time = max(worst_time, time_us)
    let worst_peak = max(worst_peak, peak)
    if $k = 0
      let row_time = time_us
    end
  end
end

if $failed = 0
  echo "time_us = $&row_time"
  echo "top_time_us = $&worst_time"
  echo "peak_ua = $&worst_peak"
end
.endc
.end
