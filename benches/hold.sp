* VCOM buffer holding the electrode through sleep, wake-up, mode changes and DIS edges
.include $ROOT/cells/vcom_buffer.spice
.param mode=0 vin=1.65 edge=100n
.param t_entry=40u t_wake={t_entry + 100u} t_short={t_wake + 60u} t_back={t_short + 1u}
.param t_mode={t_back + 60u} t_return={t_mode + 60u} t_dis_up={t_return + 60u}
.param t_dis_down={t_dis_up + 40u} t_open={t_dis_down + 40u} t_open_wake={t_open + 100u}
.param t_end={t_open_wake + 60u}
.csparam t_entry={t_entry}
.csparam t_wake={t_wake}
.csparam t_short={t_short}
.csparam t_back={t_back}
.csparam t_mode={t_mode}
.csparam t_return={t_return}
.csparam t_dis_up={t_dis_up}
.csparam t_dis_down={t_dis_down}
.csparam t_open={t_open}
.csparam t_end={t_end}

vdd vdd 0 {vdd}
vsrc src 0 {vin}
rsrc src vin 1k
vmsrc msrc 0 pwl(0 {mode*vdd} {t_mode} {mode*vdd} {t_mode + edge} {(1 - mode)*vdd}
+ {t_return} {(1 - mode)*vdd} {t_return + edge} {mode*vdd})
rmode msrc mode 1k
ven ensrc 0 pwl(0 {vdd} {t_entry} {vdd} {t_entry + edge} 0 {t_wake} 0 {t_wake + edge} {vdd}
+ {t_short} {vdd} {t_short + edge} 0 {t_back} 0 {t_back + edge} {vdd}
+ {t_open} {vdd} {t_open + edge} 0 {t_open_wake} 0 {t_open_wake + edge} {vdd})
ren ensrc en 1k

* DIS rises and falls while awake. In the last sleep it is let go once EN is low, and takes 10 nA
* from the supply, a leakage well above that of the pad's diodes, which only its keeper holds against
* while IBIAS is off.
.model pin_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
vdsrc dsrc 0 pwl(0 0 {t_dis_up} 0 {t_dis_up + edge} {vdd} {t_dis_down} {vdd} {t_dis_down + edge} 0)
vdis_on dis_on 0 pwl(0 1 {t_open + 2u} 1 {t_open + 2.1u} 0)
sdis dsrc dis dis_on 0 pin_switch
ileak_dis vdd dis 10n

* reference exactly 0.5 uA at the pin, off through the last sleep from 5 us after entry until 40 us
* before the wake-up, and 10 Gohm only for a DC path
ib vdd ibias pwl(0 0.5u {t_open + 5u} 0.5u {t_open + 5.1u} 0 {t_open_wake - 40u} 0
+ {t_open_wake - 39.9u} 0.5u)
rib vdd ibias 10g
xdut vdd 0 vin vout vout ibias mode en dis vcom_buffer
rl vout vc 200
cl vc 0 1n
.ic v(vc)={vin} v(vout)={vin}

.control
set num_threads=1
save v(vc)
set failed = 0
let worst = 0

* departure of the electrode from its value at the start of each event, until the next one
foreach m 0 1
  foreach level 0.2 1.65 2.8
    alterparam mode=$m
    alterparam vin=$level
    reset
    tran 20n $&t_end 0 100n

    * entry and 100 us of sleep, wake-up, the 1 us sleep, MODE both ways, DIS both ways while
    * awake, and a sleep with DIS open and IBIAS off
    let starts = vector(9)
    let starts[0] = t_entry
    let starts[1] = t_wake
    let starts[2] = t_short
    let starts[3] = t_mode
    let starts[4] = t_return
    let starts[5] = t_dis_up
    let starts[6] = t_dis_down
    let starts[7] = t_open
    let starts[8] = t_end
    foreach k 0 1 2 3 4 5 6 7
      let from = starts[$k]
      let to = starts[$k + 1]
      let before = -1
      let departure = -1
      meas tran before find v(vc) at=$&from
      let deviation = abs(v(vc) - before) * 1000
      meas tran departure max deviation from=$&from to=$&to
      if before < 0 | departure < 0
        echo "hold: mode $m at $level V, event $k not measured"
        set failed = 1
      end
      echo "mode $m at $level V, event $k: $&departure mV"
      let worst = max(worst, departure)
    end
  end
end

if $failed = 0
  echo "error_mv = $&worst"
end
.endc
.end
