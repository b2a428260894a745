* VCOM buffer phase margin against load capacitance, loop broken between VOUT and VFB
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
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(vfb)
let failed = 0

* eleven loads, log spaced from 100 pF to 1 nF
let loads = 11
let cload_pf = 100 * exp(vector(loads) * ln(10) / (loads - 1))

* margins of each mode, VIN = 0.2 V first, then VDD/2, then VDD - 0.2 V
let margin_lp = vector(3 * loads)
let margin_fast = vector(3 * loads)

let mode_value = 0
foreach name lp fast
  let point = 0
  foreach vin low mid high
    let k = 0
    while k < loads
      let load = cload_pf[k]
      let capacitance = load * 1p
      alterparam mode=$&mode_value
      alterparam point=$&point
      alterparam cload=$&capacitance
      reset

      op
      let offset = abs(v(vout) - v(vin))
      if offset > 50m
        echo "phase_margin: operating point off by $&offset V, $name mode, VIN $vin, $&load pF"
        let failed = 1
      end

      ac dec 40 10 100meg
      let gain = -v(vout) / v(vfb)
      let magnitude = vdb(gain)
      let phase = cph(gain) * 180 / pi
      let crossover = -1
      let phase_at_crossover = 1000
      meas ac crossover when magnitude=0 fall=1
      if crossover > 0
        meas ac phase_at_crossover find phase at=crossover
      end
      if crossover <= 0 | phase_at_crossover > 360
        echo "phase_margin: no crossover, $name mode, VIN $vin, $&load pF"
        let failed = 1
      end
      let margin = 180 + phase_at_crossover
      let margin_{$name}[point * loads + k] = margin
      echo "$name mode, VIN $vin, $&load pF: crossover $&crossover Hz, margin $&margin deg"
      destroy all

      let k = k + 1
    end
    let point = point + 1
  end
  let mode_value = mode_value + 1
end

if failed = 1
  quit 1
end

* table against load, in a plot of its own so that the load is its scale
setplot new
let load_pf = const.cload_pf
setscale load_pf
let lp_low = const.margin_lp[0, loads - 1]
let lp_mid = const.margin_lp[loads, 2 * loads - 1]
let lp_high = const.margin_lp[2 * loads, 3 * loads - 1]
let fast_low = const.margin_fast[0, loads - 1]
let fast_mid = const.margin_fast[loads, 2 * loads - 1]
let fast_high = const.margin_fast[2 * loads, 3 * loads - 1]
wrdata phase_margin.dat lp_low lp_mid lp_high fast_low fast_mid fast_high

let lp_pm_min = vecmin(const.margin_lp)
let fast_pm_min = vecmin(const.margin_fast)
echo "lp_pm_min_deg = $&lp_pm_min"
echo "fast_pm_min_deg = $&fast_pm_min"
quit 0
.endc
.end
