* VCOM buffer loop gain, broken between VOUT and VFB
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 point=1 cload=1n
vdd vdd 0 {vdd}
vsrc src 0 {point == 0 ? 0.2 : (point == 1 ? vdd/2 : vdd - 0.2)}
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 {vdd}
ren ensrc en 1k
xdut vdd 0 vin vfb vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 {cload}

* loop break: closed at DC, open above a millihertz
lbreak vout vfb 1meg
cinj inj vfb 1
vinj inj 0 dc 0 ac 1

.control
set num_threads=1
let worst_lp = 1000
let worst_fast = 1000
let failed = 0
foreach m 0 1
  foreach p 0 1 2
    alterparam mode=$m
    alterparam point=$p
    reset
    op
    let offset = abs(v(vout) - v(vin))
    if offset > 50m
      echo "stability: operating point off by $&offset V at mode $m, point $p"
      let failed = 1
    end
    ac dec 40 10 100meg
    let t = -v(vout)/v(vfb)
    let mag = vdb(t)
    let ph = cph(t) * 180 / pi
    let fc = -1
    meas ac fc when mag=0 fall=1
    if fc > 0
      meas ac phc find ph at=fc
      let pm = 180 + phc
      echo "mode $m at point $p: crossover $&fc Hz, margin $&pm deg"
      if $m = 0
        if pm < worst_lp
          let worst_lp = pm
        end
      else
        if pm < worst_fast
          let worst_fast = pm
        end
      end
    else
      echo "stability: no crossover at mode $m, point $p"
      let failed = 1
    end
  end
end
if failed = 0
  echo "lp_pm_deg = $&worst_lp"
  echo "fast_pm_deg = $&worst_fast"
end
.endc
.end
