* VCOM buffer output short-circuit current to each rail, both modes
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 sink=0 t_en=5u
vdd vdd 0 {vdd}
vsrc src 0 {sink ? 0.15 : vdd - 0.15}
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ven ensrc 0 pwl(0 0 {t_en} 0 {t_en + 100n} {vdd})
ren ensrc en 1k

* reference exactly 0.5 uA at the pin, 10 Gohm only for a DC path
ib vdd ibias 0.5u
rib vdd ibias 10g
xdut vdd 0 vin vout vout ibias mode en 0 vcom_buffer

* VOUT held at VSS while sourcing and at VDD while sinking, read through vshort
vrail rail 0 {sink*vdd}
vshort vout rail 0

.control
set num_threads=1
set failed = 0

foreach m 0 1
  foreach s 0 1
    alterparam mode=$m
    alterparam sink=$s
    reset
    save vshort#branch
    if $m = 0
      tran 50n 200u 0 500n
      set early = 160u
      set late = 180u
      set end = 200u
    else
      tran 20n 100u 0 200n
      set early = 80u
      set late = 90u
      set end = 100u
    end

    * out of VOUT is positive when sourcing, into it when sinking
    if $s = 0
      let out_ua = vshort#branch * 1e6
    else
      let out_ua = -vshort#branch * 1e6
    end
    let late_ua = -1
    let early_ua = -1
    meas tran late_ua avg out_ua from=$late to=$end
    meas tran early_ua avg out_ua from=$early to=$late

    * A short that carries less than 1 uA, under the output's quiescent current, is a dead output.
    if late_ua < 1 | early_ua < 1
      echo "short_circuit: mode $m, sink $s: no current into the short"
      set failed = 1
    else
      if abs(late_ua - early_ua) > 0.01 * late_ua
        echo "short_circuit: mode $m, sink $s: current still moving, $&early_ua to $&late_ua uA"
        set failed = 1
      end
    end
    set current_{$m}_{$s} = $&late_ua
  end
end

if $failed = 0
  echo "lp_source_ua = $current_0_0"
  echo "lp_sink_ua = $current_0_1"
  echo "fast_source_ua = $current_1_0"
  echo "fast_sink_ua = $current_1_1"
end
.endc
.end
