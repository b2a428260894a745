* VCOM buffer supply rejection from 10 Hz to 10 MHz, VDD and VSS, both modes
.param mode=0 ripple_vdd=1 ripple_vss=0

* supplies, each carrying its own ripple
vdd vdd 0 dc {vdd} ac {ripple_vdd}
vss vss 0 dc 0 ac {ripple_vss}

* As in the sign-off bench, VSS is the chip's own node and IBIAS and MODE follow the ripple.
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
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd) v(vss)
let failed = 0
let lp_vdd_db = -1
let lp_vss_db = -1
let fast_vdd_db = -1
let fast_vss_db = -1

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

    ac dec 20 10 10meg
    let {$name}_{$rail} = -db(v(vout) / v({$rail}))
    let at_10k = -1
    meas ac at_10k find {$name}_{$rail} at=10k
    if at_10k < 0
      echo "psrr: no rejection at 10 kHz, $name mode, $rail"
      let failed = 1
    end
    let {$name}_{$rail}_db = at_10k
    set plot_{$name}_{$rail} = $curplot
  end
  let mode_value = mode_value + 1
end

if failed = 1
  quit 1
end

wrdata psrr.dat {$plot_lp_vdd}.lp_vdd {$plot_lp_vss}.lp_vss {$plot_fast_vdd}.fast_vdd {$plot_fast_vss}.fast_vss

* at 10 kHz, the frequency of the specification's row
let lp_db = min(lp_vdd_db, lp_vss_db)
let fast_db = min(fast_vdd_db, fast_vss_db)
echo "lp_vdd_db = $&lp_vdd_db"
echo "lp_vss_db = $&lp_vss_db"
echo "fast_vdd_db = $&fast_vdd_db"
echo "fast_vss_db = $&fast_vss_db"
echo "lp_db = $&lp_db"
echo "fast_db = $&fast_db"
quit 0
.endc
.end
