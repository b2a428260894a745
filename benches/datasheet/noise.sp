* VCOM buffer output noise at VIN = VDD/2, small-signal estimate from .noise, both modes
.include $ROOT/cells/vcom_buffer.spice
.param mode=0

* KLU breaks .noise, so the sparse solver is named here.
.option sparse
vdd vdd 0 {vdd}
vsrc src 0 dc {vdd/2} ac 1
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k

* reference exactly 0.5 uA at the pin, 10 Gohm only for a DC path
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 {vdd}
ren ensrc en 1k
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n

.control
set num_threads=1
set failed = 0

* made here, in the constant plot, so that every plot below reads and sets the same vectors
let total = -1
let at_1k = -1
let at_100k = -1
let offset = -1

foreach m 0 1
  alterparam mode=$m
  reset
  op
  let offset = abs(v(vout) - v(vin))
  if offset > 20m
    echo "noise: mode $m, output sits $&offset V away from VIN"
    set failed = 1
  end

  * 20 points a decade from 10 Hz put 1 kHz and 100 kHz on the grid, at points 40 and 80
  let total = -1
  let at_1k = -1
  let at_100k = -1
  noise v(vout) vsrc dec 20 10 1meg
  let total = onoise_total
  setplot previous
  if abs(frequency[40] - 1k) < 1m & abs(frequency[80] - 100k) < 0.1
    let at_1k = onoise_spectrum[40]
    let at_100k = onoise_spectrum[80]
  end
  if at_1k <= 0 | at_100k <= 0 | total <= 0
    echo "noise: mode $m, no output noise"
    set failed = 1
  else
    let total_uv = total * 1e6
    let at_1k_nv = at_1k * 1e9
    let at_100k_nv = at_100k * 1e9
    set total_$m = $&total_uv
    set at_1k_$m = $&at_1k_nv
    set at_100k_$m = $&at_100k_nv
  end
end

if $failed = 0
  echo "note: small-signal estimate from .noise at the operating point, 10 Hz to 1 MHz at VOUT"
  echo "lp_small_signal_noise_uv_rms = $total_0"
  echo "lp_small_signal_density_1k_nv = $at_1k_0"
  echo "lp_small_signal_density_100k_nv = $at_100k_0"
  echo "fast_small_signal_noise_uv_rms = $total_1"
  echo "fast_small_signal_density_1k_nv = $at_1k_1"
  echo "fast_small_signal_density_100k_nv = $at_100k_1"
end
.endc
.end
