# Design failures

## Iq too close to its limit with full-size summing copies

The first cut copied each pair current 1:1 into GP, GN and the two folds, which is 25 Iu. The iq bench gave 7.99 uA in low-power mode at tt (limit 8 uA), and 8.5 uA at ff_3v6_m20c. We scaled every summing copy to 0.6 of the pair current (15 Iu in all). The low-power Iq fell to 7.23 uA and fast to 33.6 uA. A1 fell with it, so the margin rose from 62 to 74 deg at ss_3v0_m20c, and low-power settling slowed from 10 us to 26 us at tt.

## Loop-break bench started from a wrong operating point

At ss_3v0_m20c the stability bench found no crossover for VIN at VDD - 0.2 V. The operating point had failed gmin and source stepping and fell back silently to a transient operating point, which with the 1 MH break inductor ends in a state where the loop gain never reaches 0 dB. The dc bench met the same fault at one sweep point of one mismatch sample. A 1 Tohm shunt on every node (`rshunt`, set for every bench in the configuration) lets Newton converge. The stability bench now also checks that the output sits within 50 mV of VIN before it trusts the AC result.

## Flat curves in fast mode on the datasheet plot

The plot deck saved device currents with `save`, ran the low-power sweep, then `reset` and the fast sweep. The fast curves came out flat because `reset` drops the save list, so the fast run kept the old vectors. The deck now repeats `save` before each sweep.

## First planted fault was too weak

The first fault we tried left out the cascodes of the GP sinks. With 4 um long mirrors that moved the low-power Iq only from 7.58 to 7.95 uA, below the limit, so it could not serve as a planted fault. The fault now in the configuration draws MON at the width of MOP, which breaks the four-replica ratio and lifts the low-power Iq to about 8.6 uA.

## Stale datasheet plots

The two PNG curves were made before the summing copies were scaled to 0.6, and were not remade after it, so the plotted supply current (about 7.6 uA) disagreed with the iq bench (7.23 uA). `make plots` remakes them from the cells, and both now show the circuit that the benches judge.

## Layout

The failures below were met while drawing the blocks. Each was found by the kit's DRC deck, by LVS or by
the extracted runs, and each is fixed in the scripts.

- The MOS generator's Metal2 gate bar sits closer than M2.b (0.21 um) to the Metal2 of the source and
  drain strips. Every device is now drawn with `viagate 0`, so the gate bar is Metal1 alone, and the
  scripts put their own Via1 on it.
- Separate tie rings and wells grew ThickGateOx slivers narrower than TGO.f (0.86 um) between them. Each
  cell now gets one ThickGateOx area over its whole extent, given to Magic as a mask hint.
- The first mask hint came out many times too large. Magic reads the values of `property MASKHINTS_*` in
  the current units, so they are now given in um.
- The top script first read the pad labels of the blocks at half scale. A block's .mag has no magscale line
  and counts in 0.01 um, while a generated device's counts in 0.005 um. The label reader now takes the scale
  from the file.
- A PMOS drawn with its gate contact on one side only is not centred on its origin, so terminals taken from
  the bbox centre were 0.095 um off and a gate tap broke M1.b. The origin is now taken from the centre of
  the generated cell's own shapes.
- A rerun of a changed script painted over the shapes of the previous run, because Magic loaded the old
  .mag. The scripts now start from a fresh cell.
- Magic wrote the rppd array without EXTBlock (GDS 111/0), which fails Rppd.d. The output stage gives it
  as a mask hint 0.4 um around the array.
- Extra Via2 cuts laid over a strap's own cut left cuts 0.05 um apart (V2.b). Wide straps now use odd cut
  counts, whose middle cut is the strap's.
- Metal1 notches and small areas: a gate stub beside a via pad (M1.b), the spare gate contact of a
  one-finger device (0.074 um2, M1.d), the contact strips of a 0.4 um finger (M1.d) and the source strip of
  the 0.5 um pull-down (Metal2, M2.d). Each is padded or moved in its script.
- The first cut of the summing stage put 49 fF and 57 fF of wiring on GP and GN, from tracks 0.35 um
  from their neighbours and 80 um runs to the pad column. Moving their Metal4 columns next to the PMOS rows
  and leaving an empty track beside each brought them to 24 fF and 25 fF (Magic's extraction).

## Planted fault no longer caught after extraction

The circuit fault that drew MON at the width of MOP patched only the schematic. Once the benches ran on
the extracted layout, the patched schematic was no longer simulated and the fault passed. The circuit
fault now patches the schematic and the layout alike: the current source of the MOP replica is drawn with
four fingers instead of two, and the low-power Iq rises to 8.78 uA at tt on the extracted netlist.

## Real-number model

- The first output law clipped the class-AB current at a power of the instantaneous signal current.
  Near balance the clip fell below 2 I_Q sinh, so the model crept into its final value over some 100 us.
  The slew current now follows the tail current that can be steered, not the signal current.
- A soft clip of the form 1/I^k = 1/A^k + 1/I_slew^k never reached the measured slew current, because at
  full signal the class-AB law alone stays near it. The model now reaches the slew current exactly when the
  whole tail is steered. Where the class-AB law falls short of the slew current it is raised towards it,
  which on the known-answer parameters of the testbench had given a slew 11% low.
- One gate gain and one knee for both edges left the rising edges 10% to 20% slow and the falling edges
  fast. The source and sink sides now have their own fit.
- A fit that weighted every point of the error sweep equally fitted the clip well but the last 30 mV
  poorly, where a settling edge spends its time. Each point is now weighted by one over its current.
- The falling edges at tt were 5% to 8% fast, because the transistors' sink current falls as VOUT drops
  and MON's drain voltage with it. The slew current now rises exponentially with the output device's
  drain voltage, fitted by a plane in log current.
- At ff_3v6_m20c the NMOS pair never loses a quarter of its tail within the sweep, and the cut-off fit
  stopped the bench. A pair that keeps more than half of its tail is now taken to stay on.
- The supply source of the steps deck was written as sin(0 ...), which gives 0 V in a transient. The
  offset is now the supply itself.

## Model-moving fault

Two slips that were tried first were followed by the refitted model to within 10%: the adaptive bias
driven from VFB instead of VIN, and a starved NMOS cascode bias. A third, the gate-resistor switches
driven from the opposite mode line, crossed wires in the layout and shorted nets. The planted fault is
now a pair of 1.35 pF Miller capacitors from the gate nodes to VOUT, drawn as cap_cmim left of the output
block. It takes signal current from the gate nodes during a step, which the model does not represent,
and model_lp reads 23.2% at tt on the extracted netlist.

## Sleep mode and the repairs of the drawn buffer

- The first enable Schmitt trigger had its NMOS input pair at 0.5u/20u and strong feedback devices. At tt
  it switched at 2.50 V rising and 0.77 V falling, 1.7 V of hysteresis centred well below mid-supply, and
  the input stack drew 3.9 uA just before it switched. Shorter PMOS inputs (0.5u/4u), NMOS inputs at a
  third of their W/L (0.5u/12u) and weak feedback devices (0.5u/10u and 0.5u/40u) put the thresholds at
  1.81 V and 1.42 V, and the stack current at about 2 uA (sleep bench, 1 ms ramps).
- Holding the low-power leg's drain at the reference's voltage and giving the benches a reference of
  exactly 0.5 uA removed about 12% of excess unit current, which the slew current had relied on. On the
  schematic, fast-mode settling at tt went from 13.7 us to 17.3 us, and wake_fast at ff_3v6_m20c came to
  20.5 us against 25 us. The fast-mode gate resistance was raised from one fifth of RG to three tenths
  (77 kohm, three of the ten strips), which gives the output device more gate swing for the same signal
  current. wake_fast at ff_3v6_m20c fell to 12.8 us on the schematic.
- The summing-stage mirrors at four times their area lowered the mirror poles by about four, and with
  the fast-mode gate resistance at 102 kohm (four strips, tried first) the fast phase margin at
  ss_3v0_m20c with 100 pF came to 51.9 deg on the schematic. Three strips give 60.4 deg there. Three
  strips put each fast-mode tap on the far heads of the array, so the tap is carried over the array on
  Metal2 to the switch.
- With the larger bias chain and the exact reference, the buffer leaves power-up more slowly. In the iq
  bench the output slews the electrode from 0 V at about 50 uA, and 3 of 50 mismatch samples were still
  drifting by more than 0.2% at 100 us, so the iq row of those samples printed nothing. The iq bench now
  runs to 150 us and averages the last 20 us.
- The first sleep bench printed its per-run measures under the row's own figure name, so the output
  leakage, which is negative into the source, appeared as a negative figure of the row. Per-run measures
  now have names of their own, and the row figure is the largest magnitude.
- The function bench's last hold could not be measured at the run's final time point (out of interval
  after rounding). The transient now runs 1 us past the last hold.
- Layout: a tie row under the N-well of the output PMOS sat 0.34 um from the well (NW.f1) and was moved
  to 0.68 um. Lengthening the tie row at x = 25 moved its contact cuts within 0.18 um of the ring's
  (Cnt.b), so a separate short joint now connects the new row. In the bias block, a Via1 pad on the
  N-well ring left a 0.07 um notch at the corner (M1.b) and is extended to the corner, and two gate
  risers that landed 0.5 um apart on the EN track left 0.1 um gaps on Metal2 and Metal3 (M2.b, M3.b),
  so one of them now takes EN 1 um to the side. In the output block, a gate tap drawn sideways from a
  clamp's gate crossed the source strip and shorted HOLD to VSS, and another came within 0.18 um of the
  N-well ring (M1.b). The clamp gates now rise straight from their top contact to a via stack beside it.

## Model ripple rows after the sleep-mode and bias repairs

The whole sign-off run after the repairs gave model_ripple_lp 3.23 dB at ss_3v0_85c and model_ripple_fast
4.51 dB at ff_3v6_m20c against 3 dB, where they had read 0.27 dB and 1.18 dB. The model reads the
transistors' ripple at 1 MHz low (0.068 mV against 0.115 mV in fast mode at ff_3v6_m20c). The fast-mode
supply transconductance of the transistors peaks near 630 kHz, dips at 1 MHz and rises again by 2.5 MHz,
and the model fits it with one zero and one pole. Two refits were tried at ff_3v6_m20c and kept out:

1. The gate-node pole placed where the transconductance from VIN lags by 45 deg, instead of where its
   magnitude falls by 3 dB: 2.24 dB and 4.10 dB.
2. The supply zero and pole fitted to magnitude and phase together: 2.86 dB and 6.73 dB.

The same run with the summing mirrors at their former size also gave 4.11 dB, so the larger mirrors
are not the cause.

The third attempt found the cause outside the supply fit. The model adds its supply current outside
a loop whose feedback acts like the transconductance measured from VIN, but the transistors' feedback
through VFB lags otherwise, and the supply also moves the offset. An AC run of the closed loop on the
electrode load at tt gave 0.128 mV and 0.113 mV of output ripple at 1 MHz from 50 mV, as the
transient did (0.132 mV and 0.113 mV), where the short-circuit transconductances predicted 0.098 mV
and 0.062 mV. The supply path is now fitted to that closed-loop response, taken back through the
model's own loop transconductance and gate pole, with two first-order sections stepped in the
bilinear form. At the four corners model_ripple_lp reads 0.09 to 1.46 dB and model_ripple_fast 0.47
to 0.89 dB (model bench, `signoff sim signoff/vcom.toml model`).

## Model's sleep mode

- `release` is a reserved word of Verilog, so Icarus refused the model's array of release times. The
  array is named release_time, and the parameter file keeps the name release.
- The sleep bench reads the output leakage at its holding source, which also counts the simulator's
  shunt on that source's own node (2.8 pA at 2.8 V). The model bench reads the leakage through a 0 V
  source between the holding resistor and VOUT instead, so the model takes what the electrode sees.
- The first wake-up plot target stopped before gnuplot, because `signoff sim` exits 1 whenever a
  model row misses at its corner, and the ripple rows still missed then. The target now accepts
  that exit only when the bench has printed its last wake-up figure.

## Datasheet benches

- A restricted `save` left `.noise` with no data, which the noise deck's guard caught. The deck
  saves everything, and reads the density at the grid points for 1 kHz and 100 kHz, because
  ngspice's `meas` refuses noise plots.
- A vector made with `let` after one analysis cannot be read after the next. The guard vectors are
  now made before the first analysis.
- Setting VOUT with `.ic` at t = 0 while VDD is at 0 V drove a false 25 mA spike through the output
  junctions at power-on. Only the electrode is set now, and VOUT starts where the unpowered buffer
  puts it.
- In the stand-ins, braces inside a behavioural source's expression silently became that value
  alone, so the stand-ins take their values from `.param` lines.
- The reference-current sweep runs past the references at which settle_lp, settle_fast and iq_lp
  are missed, so `signoff sim` exits 1 there. The plot target leaves that exit aside and instead
  requires a figure from every corner and reference. The iq bench refuses references below 0.4 uA,
  because the buffer has not settled within its 150 us.

## Overshoot into 100 pF

The step deck gave 7.5% to 21.1% of overshoot in low-power mode and 12.4% to 17.0% in fast mode at
100 pF with 200 ohm, worst at ss_3v0_m20c, and none at 1 nF. The cause was the phase margin that the
sleep work took (56.6 and 51.4 deg at ss_3v0_m20c), from the gate-node mirrors at four times their
area and the fast-mode gate resistance at three tenths of RG, and the class-AB output current that
rises with a 100 mV error and lifts the crossover with it. The step deck is now a sign-off bench with
its own rows, and the loop-margin work below brought the overshoot under 10% at every corner.

## Loop margin after the sleep mode

- The gate-node mirrors of the summing stage and their diodes went back to the area of the other
  mirrors there. On the extracted buffer at ss_3v0_m20c with 100 pF the margin rose from 56.6 to
  70.4 deg in low-power mode and from 51.4 to 71.7 deg in fast mode, and the mean plus three sigma
  of the low-power quiescent current moved only from 6.81 to 6.79 uA.
- The 100 mV step at ss_3v0_m20c into 100 pF still overshot 7.7% on the extracted buffer, against
  0.1% on the schematic. The pole budget at that step's peak output current showed the folds FP and
  FN at 2.5 times the crossover on the side whose pair loses current, and the gate nodes carry about
  50 fF of wiring in the extracted netlist on top of some 150 fF of device capacitance. The fold
  diodes and their gate-node copies are now half as long and half as wide, which put FP and FN at
  five times the crossover there and the overshoot at 4.4%. Their mismatch is larger, and the worst
  dc error of 20 samples rose from 8.1 to 12.4 mV, against 20 mV. With the bias master repaired
  (below) the overshoot came to 6.3% and the worst dc error to 8.6 mV, and the flicker noise at
  1 kHz is about a third higher than with the longer folds.
- The top cell now stacks the blocks with their right edges in line, so the pad stubs are short.
  That took only 5 fF off each gate node, because most of their wiring is inside the summing block
  and on the trunks.
- The fast-mode gate resistance back at one fifth of RG would have lifted the gate-node pole at the
  step's peak from 1.6 to 3.8 times the crossover. On the schematic it also slowed wake_fast at
  ff_3v6_m20c from 12.9 to 20.6 us and settle_fast at ss_3v0_85c from 11.8 to 19.0 us, because the
  slew current in fast mode scales with the gate resistance. It was not taken.

## Slower low-power settling after the sleep mode

settle_lp rose from 29.8 to 44.8 us at ss_3v0_85c with the sleep work. The bias chain had been given
four times its area, and the NMOS master xmbn became one 8u/8u device, while every copy of VBN stayed
4 um long. At the same current the 8 um device needs about 11 mV less gate voltage, so the PMOS input
tail, the N sense source and the MOP replica ran 10 to 17% below their ratios at every corner. On the
schematic this cost 9.7 us of the 15 us, and the exact 0.5 uA reference and the cascoded reference leg
the other 5.4 us. The gate clamps, the HOLD logic and the larger capacitance on VBP and VBN cost
nothing. xmbn is now two 8u/4u units in series, which keeps its area and gives it the copies' length.
The low-power quiescent current returns towards its value before the sleep work with it.

That repair and the shorter folds took most of the quiescent current's margin. iq_lp at tt rose from
6.14 to 6.69 uA, so its margin to 8 uA fell from 1.86 to 1.31 uA. The mean plus three sigma of 50
samples rose from 6.81 to 7.67 uA, so that margin fell from 1.19 to 0.33 uA. The shorter folds alone
moved it from 6.79 to 6.92 uA, and the rest is the higher mean of the repaired bias chain and the
spread of its larger currents (sigma 0.32 uA). The row holds at about four sigma from its limit. The
reference current's upper bound for iq_lp fell with it, from 0.649 to 0.598 uA. A middle area for the
gate-node mirrors would buy some of that margin back at a cost in phase margin, and was not tried.

## Benches

- An `avg` measure over a window that lies outside the run returns 0 instead of failing, so the
  sleep bench's leakage runs would have read a garbled window as 0 nA even with a failing start
  value. The sleep bench now integrates each current and reads the running charge with `find` at
  the window's edges, which fails outside the run.
- One mismatch sample of the iq bench stopped with "timestep too small" at VIN while VDD ramped up
  under it. VIN only had its 1 kohm and the input gates. The iq and function benches now give the
  source its own 10 pF, as the enable bench already did. The enable bench itself stalled the same
  way at ff_3v6_m20c when EN fell through the trigger's lower threshold, with its 10 pF, on the
  final netlist. Its source now has 100 pF, and the enable figures at the other three corners came
  out the same to four digits.

## Active discharge

- RDIS was first drawn as 16 rppd strips of 5.375 um. The kit's generator rounds a strip's length to
  10 nm, so the extraction read 5.38 um a strip and 86.08 um in all, which LVS refused against the
  schematic's 86 um. It is now 20 strips of 4.3 um.
- The two 20 um keepers did not fit in the bias block's logic NMOS row without widening the block by
  about 28 um, and vcom_bias sets the buffer's width. They sit in a row of their own, with its own tie
  ring, above the logic NMOS row, which adds 4.3 um of height.
- The closed-loop instance of the model bench's characterise deck kept eight nodes when DIS became the
  ninth port. ngspice refuses such an instance, but on the schematic the bench stopped earlier, because
  its current meters looked for the tail devices in a flat netlist and the schematic keeps them inside
  the blocks. The deck now ties DIS low, and the bench flattens a hierarchical netlist before metering.
- The iq bench's open-MODE run started its MODE reading at -1 V and refused any value below 0. On the
  extracted buffer with the discharge drawn, MODE settled at -3.4 nV at tt and the bench printed no
  figure. The reading now starts at 99 V, and the run fails unless MODE ends below 0.5 V, which is
  what the run is for.
- The sleep bench's output leakage at 2.8 V rose from 0.02 to 0.19 nA at tt and the cold corners on the
  extracted buffer. This is the simulator's 1 Tohm shunt on each node, not the switch. The 20 extracted
  strips of RDIS and their heads are some 65 nodes at the electrode's voltage, about 2.8 pA each. A deck
  of rppd alone with the same shunt draws 11.2 pA into one 86 um strip and 36.4 pA into four 4.3 um
  strips at 2.8 V. At ff_3v6_85c, where MOP sources, the switch and the shunts sink and the worst
  leakage fell from 0.987 to 0.972 nA.
- Every added device takes its own mismatch draws, so the fixed-seed samples of every other device
  moved. The dc rows went from 8.63 and 7.89 mV to 13.8 and 12.7 mV on the extracted buffer, worst at
  ff_3v6_m20c in sample 14, with the mean of the 80 low-power samples from 4.32 to 5.75 mV. This is a
  new draw of the same spread, not a change in the design. On the schematic, which orders its devices
  otherwise, the buffer before the discharge gave 13.3 mV at tt and the one with it 7.5 mV. iq_lp_3sigma
  moved from 7.67 to 7.77 uA the same way, so its thin margin is now 0.23 uA.
- The discharge bench's second stand-in was first a resistance that changed with VOUT alone, to put the
  larger current in the run from 2.8 V. The run from 3.15 V passes through every voltage of the other,
  so its peak was always the larger. The stand-in now keeps its starting voltage on a node and chooses
  its resistance from that.
