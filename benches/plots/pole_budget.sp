* VCOM buffer internal poles against the loop crossover at 100 pF with 200 ohm
.param mode=0 vinput=1.65 vstep=0 iforce=0 open=1
vdd vdd 0 {vdd}
vsrc src 0 dc {vinput} pulse({vinput} {vinput + vstep} 10u 100n 100n 30u 1)
rsrc src vin 1k
vmsrc msrc 0 {mode*vdd}
rmode msrc mode 1k
ib vdd ibias 0.5u
rib vdd ibias 10g
ven ensrc 0 {vdd}
ren ensrc en 1k
xdut vdd 0 vin vfb vout ibias mode en 0 vcom_buffer
rl vout vc 200
cl vc 0 100p

* holds the output at a step's peak current in the operating point
iforce vout 0 dc {iforce}

* loop break for the ac runs, closed for the step
lbreak vout vfb {open ? 1meg : 1n}
cinj inj vfb {open ? 1 : 1f}
vinj inj 0 dc 0 ac 0

* test currents into the internal nodes, one at a time
igp 0 xdut.gp dc 0 ac 0
ign 0 xdut.gn dc 0 ac 0
ixp 0 xdut.xout.xp dc 0 ac 0
ixn 0 xdut.xout.xn dc 0 ac 0
in1 0 xdut.n1 dc 0 ac 0
in2 0 xdut.n2 dc 0 ac 0
ip1 0 xdut.p1 dc 0 ac 0
ip2 0 xdut.p2 dc 0 ac 0
ifp 0 xdut.xsum.fp dc 0 ac 0
ifn 0 xdut.xsum.fn dc 0 ac 0
ifpc 0 xdut.xsum.fpc dc 0 ac 0
ifnc 0 xdut.xsum.fnc dc 0 ac 0
igpc 0 xdut.xsum.gpc dc 0 ac 0
igpd 0 xdut.xsum.gpd dc 0 ac 0
igna 0 xdut.xsum.gna dc 0 ac 0
ignb 0 xdut.xsum.gnb dc 0 ac 0
ins 0 xdut.xin.ns dc 0 ac 0
ips 0 xdut.xin.ps dc 0 ac 0

.control
set num_threads=1
set names = ( gp gn xp xn n1 n2 p1 p2 fp fn fpc fnc gpc gpd gna gnb ns ps )
set nodes = ( xdut.gp xdut.gn xdut.xout.xp xdut.xout.xn xdut.n1 xdut.n2 xdut.p1 xdut.p2 xdut.xsum.fp xdut.xsum.fn xdut.xsum.fpc xdut.xsum.fnc xdut.xsum.gpc xdut.xsum.gpd xdut.xsum.gna xdut.xsum.gnb xdut.xin.ns xdut.xin.ps )
set states = ( mid low high up down )
let node_count = 18
save v(vin) v(vout) v(vfb) v(vc) v(vdd) v(xdut.gp) v(xdut.gn) v(xdut.xout.xp) v(xdut.xout.xn) v(xdut.n1) v(xdut.n2) v(xdut.p1) v(xdut.p2) v(xdut.xsum.fp) v(xdut.xsum.fn) v(xdut.xsum.fpc) v(xdut.xsum.fnc) v(xdut.xsum.gpc) v(xdut.xsum.gpd) v(xdut.xsum.gna) v(xdut.xsum.gnb) v(xdut.xin.ns) v(xdut.xin.ps)

* groups whose lowest pole is reported: 1 cascode sources, 2 pair sources
compose groups values 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 2 2

* A node is off when its test current reaches VOUT with less than a thirtieth of the gain that it has
* at VDD/2, where every device conducts. That is a pair side that is cut off, or the gate and replica
* nodes of an output device that is off at a step's peak. The pair sources reach VOUT only through the
* pairs' mismatch of the moment, so a fixed gain cannot tell them apart.
let reach_off = 1/30

* The node sweeps start at 1 Hz with 40 points a decade, so index 40 is 10 Hz and the last is 1 GHz.
let sweep_top = 1g
let flat_index = 40

* kept in the constant plot, which outlives each run's destroy
let failed = 0
let fc = 1
let lowest = vector(3)
let inputs = vector(3)
let peak_current = vector(2)
let peak_input = vector(2)
let mid_reach = vector(18)
shell rm -f pole_budget.dat pole_budget.part

* three stability inputs from the header's supply, VDD/2 first
let inputs = vector(3) * 0 - 1
op
let inputs[0] = v(vdd) / 2
let inputs[1] = 0.2
let inputs[2] = v(vdd) - 0.2
if inputs[2] < 1
  echo "pole_budget: no supply in the operating point"
  let failed = 1
end
destroy all

let mode_value = 0
foreach name lp fast

  * 100 mV step at 1.65 V, loop closed, up at 10 us and back at 40 us
  alterparam mode=$&mode_value
  alterparam vinput=1.65
  alterparam vstep=0.1
  alterparam iforce=0
  alterparam open=0
  reset
  tran 5n 70u 0 5n
  let iout = (v(vout) - v(vc)) / 200
  let before = -1
  let after = -1
  let final = -1
  let up_time = -1
  let down_time = -1
  meas tran before find v(vc) at=9.9u
  meas tran after find v(vc) at=39.9u
  meas tran final find v(vc) at=69.9u
  meas tran up_time max_at iout from=10u to=40u
  meas tran down_time min_at iout from=40u to=70u
  let peak_current[0] = 0
  let peak_current[1] = 0
  let peak_input[0] = -1
  let peak_input[1] = -1
  if before < 1 | final < 1 | after - before < 0.09 | after - final < 0.09 | up_time < 10u | down_time < 40u
    echo "pole_budget: $name mode, the 100 mV step did not settle or has no current peak"
    let failed = 1
  else
    let up_current = -1
    let down_current = 1
    let up_input = -1
    let down_input = -1
    let up_output = -1
    let down_output = -1
    meas tran up_current find iout at=up_time
    meas tran down_current find iout at=down_time
    meas tran up_input find v(vin) at=up_time
    meas tran down_input find v(vin) at=down_time
    meas tran up_output find v(vout) at=up_time
    meas tran down_output find v(vout) at=down_time
    if up_current <= 0 | down_current >= 0 | up_input < 0 | down_input < 0 | up_output < 0 | down_output < 0
      echo "pole_budget: $name mode, peak of the step not measured"
      let failed = 1
    else
      let peak_current[0] = up_current
      let peak_current[1] = down_current
      let peak_input[0] = up_input
      let peak_input[1] = down_input
      let up_error = up_input - up_output
      let down_error = down_input - down_output
      echo "$name mode, step up: peak $&up_current A at $&up_time s, VIN $&up_input V, error $&up_error V"
      echo "$name mode, step down: peak $&down_current A at $&down_time s, VIN $&down_input V, error $&down_error V"
      echo "peak $name up $&up_current $&up_input" >> pole_budget.part
      echo "peak $name down $&down_current $&down_input" >> pole_budget.part
    end
  end
  destroy all

  * three stability inputs at rest, VDD/2 first, then the two peaks held by a load current
  let state = 0
  while state < 5
    let index = state + 1
    set state_name = $states[$&index]
    if state < 3
      let input = inputs[state]
      let load = 0
    else
      let input = peak_input[state - 3]
      let load = peak_current[state - 3]
    end
    alterparam mode=$&mode_value
    alterparam vinput=$&input
    alterparam vstep=0
    alterparam iforce=$&load
    alterparam open=1
    reset

    let error = 1
    op
    let error = v(vin) - v(vout)
    echo "$name $state_name: VIN $&input V, load $&load A, error $&error V"
    if (state < 3) & (abs(error) > 50m)
      echo "pole_budget: operating point off by $&error V, $name mode, $state_name"
      let failed = 1
    end
    destroy all

    * broken loop
    alter vinj acmag=1
    ac dec 40 10 1g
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
      echo "pole_budget: no crossover, $name mode, $state_name"
      let failed = 1
      let crossover = 1
    end
    let margin = 180 + phase_at_crossover
    let fc = crossover
    echo "$name $state_name: crossover $&crossover Hz, margin $&margin deg"
    echo "crossover $name $state_name $&crossover $&margin" >> pole_budget.part
    destroy all
    alter vinj acmag=0

    * each node's impedance, its pole at the -3 dB point
    let lowest = vector(3) + 2 * sweep_top
    set lowest_1 = none
    set lowest_2 = none
    set lowest_kind_1 = off
    set lowest_kind_2 = off
    let k = 1
    while k <= node_count
      set node_name = $names[$&k]
      alter i$node_name acmag=1
      ac dec 40 1 1g
      let resistance = -1
      let reach = -1
      let top = 0
      let flat = 0
      let impedance = mag(v($nodes[$&k]))
      let relative = db(impedance / impedance[0])
      let resistance = impedance[0]
      let reach = mag(v(vout))[0] / resistance
      let top = relative[length(relative) - 1]
      let flat = relative[flat_index]
      let pole = -1
      meas ac pole when relative=-3.0103 fall=1

      if state = 0
        let mid_reach[k - 1] = reach
      end

      set kind = pole
      let usable = 1
      if resistance <= 0 | reach < 0 | mid_reach[k - 1] <= 0
        echo "pole_budget: no response at $node_name, $name mode, $state_name"
        let failed = 1
        let usable = 0
        set kind = failed
      else
        if reach < reach_off * mid_reach[k - 1]
          set kind = off
          let usable = 0
        else
          if flat < -0.5
            set kind = below
            let pole = 10
          else
            if pole <= 0
              if top > -3.0103
                set kind = above
                let pole = sweep_top
              else
                echo "pole_budget: no -3 dB point at $node_name, $name mode, $state_name"
                let failed = 1
                let usable = 0
                set kind = failed
              end
            end
          end
        end
      end

      let ratio = pole / fc
      echo "$name $state_name $node_name: $kind $&pole Hz, $&ratio times the crossover, $&resistance ohm, reach $&reach"
      echo "node $name $state_name $node_name $kind $&pole $&ratio $&resistance" >> pole_budget.part

      * lowest on node of a group
      let group = groups[k - 1]
      if (group > 0) & usable & (pole < lowest[group])
        let lowest[group] = pole
        if group = 1
          set lowest_1 = $node_name
          set lowest_kind_1 = $kind
        else
          set lowest_2 = $node_name
          set lowest_kind_2 = $kind
        end
      end
      destroy all
      alter i$node_name acmag=0
      let k = k + 1
    end

    let low_pole = lowest[1]
    let ratio = low_pole / fc
    echo "lowest $name $state_name cascodes $lowest_1 $lowest_kind_1 $&low_pole $&ratio" >> pole_budget.part
    let low_pole = lowest[2]
    let ratio = low_pole / fc
    echo "lowest $name $state_name pairs $lowest_2 $lowest_kind_2 $&low_pole $&ratio" >> pole_budget.part
    let state = state + 1
  end
  let mode_value = mode_value + 1
end

if failed = 1
  echo "pole_budget: a measure failed, no table written"
  quit 1
end
shell mv pole_budget.part pole_budget.dat
quit 0
.endc
.end
