* VCOM buffer supply rejection at 10 kHz, VDD and VSS, both modes
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 ripple_vdd=1 ripple_vss=0

* supplies, each carrying its own ripple
vdd vdd 0 dc {vdd} ac {ripple_vdd}
vss vss 0 dc 0 ac {ripple_vss}

* The chip's VSS is its own node, the reference current hangs from VDD and MODE is driven rail to rail, so each follows the ripple.
vsrc src 0 {vdd/2}
rsrc src vin 1k
emode msrc vss vdd vss {mode}
rmode msrc mode 1k
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 {vdd}
ren ensrc en 1k
xdut vdd vss vin vout vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 1n

.control
set num_threads=1
save v(vout) v(vdd) v(vss)
let failed = 0
let lp_vdd = 0
let lp_vss = 0
let fast_vdd = 0
let fast_vss = 0
let mode_value = 0

foreach name lp fast
  foreach rail vdd vss
    alterparam mode=$&mode_value
    alterparam ripple_vdd=0
    alterparam ripple_vss=0
    alterparam ripple_{$rail}=1
    reset

    op
    let offset = abs(v(vout) - v(vdd) / 2)
    if offset > 20m
      echo "psrr: $name mode, output sits $&offset V away from VDD/2"
      let failed = 1
    end

    ac lin 1 10k 10k
    if abs(frequency - 10k) > 1m
      echo "psrr: analysis ran away from 10 kHz"
      let failed = 1
    end
    let {$name}_{$rail} = -db(v(vout) / v({$rail}))
  end
  let mode_value = mode_value + 1
end

if failed = 0
  let lp = min(lp_vdd, lp_vss)
  let fast = min(fast_vdd, fast_vss)
  echo "lp_vdd_db = $&lp_vdd"
  echo "lp_vss_db = $&lp_vss"
  echo "fast_vdd_db = $&fast_vdd"
  echo "fast_vss_db = $&fast_vss"
  echo "lp_db = $&lp"
  echo "fast_db = $&fast"
end
.endc
.end
