# VCOM buffer datasheet

The VCOM buffer holds the common electrode of a display panel at the voltage on VIN. The electrode looks like 1 nF in series with 200 ohm. The buffer is a unity-gain, rail-to-rail, class-AB amplifier on IHP SG13G2, built only from sg13_hv MOS devices and rppd resistors, and it runs from 3.0 to 3.6 V between -20 and 85 C. It has two static modes. Low-power mode draws at most 8 uA and is meant for a panel that is holding still, and fast mode draws at most 40 uA for a panel that is being driven.

## How it works

The signal passes through three stages, and every current in them is a fixed multiple of a unit current Iu. The bias block takes the 0.5 uA reference on IBIAS and sets Iu to 0.1 uA in low-power mode and 0.5 uA in fast mode.

The input stage is a complementary pair, an NMOS pair for the upper part of the range and a PMOS pair for the lower part. Both pairs run in weak inversion, so their transconductance is set by their tail currents. An adaptive bias block keeps the sum of the two tails nearly constant. It senses each pair with a small replica driven from VIN, and when one pair runs out of headroom near a rail its spare current goes to the other pair's tail. In the middle of the range each tail carries about 0.5 uA in low-power mode, and near a rail the pair that still works carries about 1.1 uA.

Two summing stages fold the drain currents of both pairs onto the gate nodes GP and GN of the output devices. Each gate node returns through a gate resistor to a diode-connected replica of its output device, so with no signal the output device copies the replica and the quiescent current is set by that translinear loop. A signal current through the gate resistor moves the gate away from its replica, and the output current follows the gate. That is how the buffer slews its 1 nF without a slew-boost circuit. The load capacitor is the dominant pole, so there is no Miller capacitor, and the gate resistors are cut from 256 kohm to 77 kohm in fast mode so that the gate-node pole stays above the loop crossover in both modes. The internal poles are budgeted in pole_budget.md.

A step of the input is followed in three phases. First the tail current of the working pair is steered to one side of the summing stages, the driving gate (GP on a rising edge, GN on a falling one) moves away from its resting value, and the output current sits near the slew current. Then, within some 50 mV of the target, the output current falls as 2 I_Q sinh of the gate swing, and finally the loop settles linearly with the load's time constant. The settle bench's step of 0.2 V to 2.8 V takes 30.6 us in low-power mode and 9.46 us in fast mode at tt on the extracted buffer, inside the limits of 100 us and 25 us, and the falling edge is the later one except at ff_3v6_m20c. The slewing itself is measured in the section on drive below.

With EN low the buffer sleeps. A Schmitt trigger on EN opens the unit legs of the bias block, clamps VBP to VDD and VBN to VSS, and clamps the gate nodes GP to VDD and GN to VSS, so every current stops and the output is high impedance. The electrode keeps its charge, and the VDD pin draws a few nA. On wake-up the bias lines come up first, and a bias-ready detector, an NMOS copy of VBN against a PMOS copy of VBP at half weight, releases the gate nodes only once VBN is up. From an electrode at 0 V with VIN at 2.8 V the buffer wakes to within 10 mV in at most 46.9 us in low-power mode and 12.0 us in fast mode, inside the settling limits. The chip may keep IBIAS on or turn it off while the buffer sleeps. With DIS high while EN is low, a switch in series with a 44 kohm resistor discharges the electrode to VSS, as the section on the active discharge describes.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | positive supply |
| VSS | supply | 0 V | ground and substrate |
| VIN | input | 0 to VDD | voltage to be buffered |
| VFB | input | 0 to VDD | inverting input, tied to VOUT at the pad |
| VOUT | output | 0.15 V to VDD - 0.15 V | drives the electrode through its 200 ohm |
| IBIAS | input | 0.5 uA | reference current sourced from VDD into the pin |
| MODE | input | CMOS, VDD domain | 0 for low-power, 1 for fast, static; an open pin falls to low-power |
| EN | input | CMOS, VDD domain, Schmitt trigger | 1 awake, 0 asleep with the output at high impedance; an open pin that was low stays low, IBIAS on or off |
| DIS | input | CMOS, VDD domain | 1 discharges the electrode while EN is low, ignored while EN is high; an open pin that was low stays low |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 3.0 to 3.6 V |
| Temperature | -20 to 85 C |
| Input VIN for the specified accuracy | 0.15 V to VDD - 0.15 V |
| Load | 1 nF in series with 200 ohm; stable from 100 pF to 1 nF with the 200 ohm |
| Reference current on IBIAS | 0.5 uA |

The corners of the sign-off are tt (3.3 V, 27 C), ss_3v0_85c, ss_3v0_m20c (slow MOS, resistors and capacitors at their worst case) and ff_3v6_m20c (fast MOS, passives at their best case).

## Figures

Every row of the specification is judged at the four corners by the full sign-off run, `signoff run signoff/vcom.toml`, which `make test` and CI start. Every transistor figure comes from the netlist that Magic extracts from the drawn buffer, with the wiring capacitance inside and between the blocks. The dc rows also run 20 fixed-seed mismatch samples at each corner. Each bench is named after its row, so the settle_lp row comes from benches/settle.sp, and the model rows come from the command bench benches/model/model.tcl. A figure is the worst over the corners, or over the corner and the loads that the row names. The rows below the line are our own and are held in the same run.

| Row | Limit | Figure | Worst at | Source | Run |
|---|---|---|---|---|---|
| settle_lp, 0.2 V to 2.8 V and back to within 10 mV | at most 100 us | 36.0 us | ss_3v0_85c | extracted | settle bench |
| settle_fast | at most 25 us | 10.7 us | ss_3v0_85c | extracted | settle bench |
| iq_lp, supply current with IBIAS, VIN = 1.65 V | at most 8 uA | 6.69 uA | tt | extracted | iq bench |
| iq_fast | at most 40 uA | 31.3 uA | tt | extracted | iq bench |
| dc_error_lp, worst \|VOUT - VIN\| from 0.15 V to VDD - 0.15 V | at most 20 mV | 13.8 mV | ff_3v6_m20c, sample 14 | extracted | dc bench |
| dc_error_fast | at most 20 mV | 12.7 mV | ff_3v6_m20c, sample 14 | extracted | dc bench |
| psrr_lp, worse of VDD and VSS at 10 kHz, VIN = VDD/2 | at least 40 dB | 61.0 dB | ss_3v0_85c | extracted | psrr bench |
| psrr_fast, VIN = VDD/2 | at least 40 dB | 62.6 dB | ss_3v0_85c | extracted | psrr bench |
| pm_lp, 100 pF, 330 pF and 1 nF with 200 ohm | at least 45 deg | 71.7 deg | ss_3v0_m20c, 100 pF | extracted | stability bench |
| pm_fast | at least 45 deg | 76.1 deg | ss_3v0_m20c, 100 pF | extracted | stability bench |
| function_tt, whole buffer from supply ramp through steps, a sleep and a mode change | at most 20 mV | 2.97 mV | tt | extracted | function bench |
| function, the same at every corner | at most 20 mV | 3.01 mV | ff_3v6_m20c | extracted | function bench |
| model_lp, settling of the model against the transistors, settle_lp's step | at most 15% | 2.52% | tt | model against extracted | model bench |
| model_fast | at most 15% | 3.15% | ff_3v6_m20c | model against extracted | model bench |
| wake_lp, EN rising, electrode from 0 V to within 10 mV of 2.8 V | at most 100 us | 46.9 us | ff_3v6_m20c | extracted | wake bench |
| wake_fast | at most 25 us | 12.0 us | ff_3v6_m20c | extracted | wake bench |
| thd, stretch, 10 kHz sine of 1.2 V amplitude, fast | at most 1% | 0.305% | tt | extracted | thd bench |
| model_midrange_lp, 0.2 V to 1.65 V and back | at most 15% | 4.31% | ff_3v6_m20c | model against extracted | model bench |
| model_midrange_fast | at most 15% | 4.31% | tt | model against extracted | model bench |
| model_ripple_lp, output ripple from 50 mV of 1 MHz on VDD | at most 3 dB | 0.17 dB | ss_3v0_85c | model against extracted | model bench |
| model_ripple_fast | at most 3 dB | 0.48 dB | ss_3v0_85c | model against extracted | model bench |
| model_wake_lp, wake-up time of the model against the transistors, the wake bench's case | at most 15% | 1.50% | tt | model against extracted | model bench |
| model_wake_fast | at most 15% | 2.25% | tt | model against extracted | model bench |
| iq_lp_3sigma, mean plus three sigma of 50 mismatch samples | at most 8 uA | 7.77 uA | tt | extracted | iq bench |
| sleep_current, VDD pin asleep, each mode, IBIAS on and off, and EN and DIS open with IBIAS off | at most 100 nA | 3.12 nA | ss_3v0_85c | extracted | sleep bench |
| sleep_leakage, output held at 0.2 V and 2.8 V asleep | at most 1 nA | 0.193 nA | ff_3v6_m20c | extracted | sleep bench |
| hold, electrode through entry, 100 us and 1 us of sleep, wake-up, mode changes, DIS edges while awake and a sleep with DIS open and IBIAS off | at most 10 mV | 1.53 mV | ss_3v0_85c | extracted | hold bench |
| enable_stack, stretch, trigger input stack on a 1 ms EN ramp | at most 5 uA | 3.67 uA | ff_3v6_m20c | extracted | enable bench |
| pm_lp_margin, as pm_lp | at least 60 deg | 71.7 deg | ss_3v0_m20c, 100 pF | extracted | stability bench |
| pm_fast_margin | at least 60 deg | 76.1 deg | ss_3v0_m20c, 100 pF | extracted | stability bench |
| overshoot_lp, steps of 10 mV and 100 mV up and down at 1.65 V, 100 pF and 1 nF with 200 ohm | at most 10% | 6.33% | ss_3v0_m20c, 100 pF | extracted | step bench |
| overshoot_fast | at most 10% | 1.91% | ss_3v0_m20c, 100 pF | extracted | step bench |
| model_discharge, discharge time of the model against the transistors, the discharge bench's case | at most 15% | 0.054% | ss_3v0_85c | model against extracted | model bench |
| discharge_time, asleep, DIS rising, electrode from 2.8 V to 10 mV | at most 500 us | 303 us | ss_3v0_85c | extracted | discharge bench |
| discharge_peak, largest current out of VOUT, from 2.8 V and from VDD - 0.15 V | at most 100 uA | 79.5 uA | ff_3v6_m20c, from 3.45 V | extracted | discharge bench |

The drawn buffer passes the kit's DRC with no error and matches its schematic in LVS, in a second configuration, `signoff run signoff/vcom_layout.toml`, which also runs settle_fast at three corners on its extraction and checks the LEF abstract that Magic writes from the drawn top cell (`make lef`, build/layout/vcom_buffer.lef). The abstract is 226.29 um by 254.82 um, with the nine pins on TopMetal1 in the subcircuit's order and every other shape under an obstruction. cells/vcom_buffer.sym is the buffer's xschem symbol, with its pins in the same order. The crossings of the operating ranges outside the four corners (3.0 V at 85 C and -20 C, 3.6 V at -20 C and 85 C, with the other passive corner) were run with `make crossings` on the extracted buffer and are recorded in crossings.md, all met.

Four planted faults show that the rows can fail (`signoff run signoff/vcom.toml`, its faults check). The fast-mode leg switch of the bias block wired to the wrong mode phase runs low-power mode at the fast unit current, 31.7 uA at tt, and the iq bench refuses the run. Miller capacitors of 1.35 pF from each gate node to VOUT put model_lp between 19.7% and 27.1% at the four corners, because the refitted model does not represent them. The sleep switch of the unit legs wired to the wrong enable phase draws 510 to 518 nA from the VDD pin asleep. The discharge NOR with SLEEP in place of SLEEP_B on its first devices drives the switch while the buffer is awake and leaves it open asleep, so the electrode stays at 2.8 V and discharge_time gets no figure at any of the four corners. A fourth fault, which swaps two fingers of the input pair in the layout, fails LVS. The own tests also apply a deliberate test bug to a copy of the xschem symbol, which swaps its VIN and VFB pins, and check that the comparison of the symbol's pin order with the subcircuit fails on it.

## Sleep mode

With EN low the buffer draws only leakage from its VDD pin, and the output is high impedance, so the electrode keeps its charge and droops only by what the sleeping output leaks. The chip may keep IBIAS on or turn it off. With IBIAS on, the reference's 0.5 uA flows on through the reference diode into VSS, and the chip's reference generator draws it from the supply, so the chip should turn IBIAS off for the lowest sleep current. The figures below come from the sleep and wake benches on the extracted buffer, `signoff sim signoff/vcom.toml sleep wake` at the four corners and `signoff sim crossings/vcom_crossings.toml sleep wake` at the crossings. The VDD pin and the IBIAS pin are each read through a 0 V source in series with the pin, 250 to 300 us after EN falls, and the current is the larger of the two modes. With IBIAS off the IBIAS pin carries only what the bench's 10 Gohm from VDD puts into it.

| Corner | VDD pin, IBIAS on (nA) | IBIAS pin, IBIAS on (nA) | VDD pin, IBIAS off (nA) | IBIAS pin, IBIAS off (nA) | VDD pin, EN and DIS open, IBIAS off (nA) |
|---|---|---|---|---|---|
| tt | 2.89 | 500.2 | 2.89 | 0.26 | 2.89 |
| ss_3v0_85c | 3.12 | 500.2 | 3.12 | 0.25 | 3.11 |
| ss_3v0_m20c | 2.50 | 500.2 | 2.50 | 0.20 | 2.50 |
| ff_3v6_m20c | 3.00 | 500.2 | 3.00 | 0.28 | 3.00 |
| ff_3v0_85c (crossing) | 4.13 | 500.2 | 4.13 | 0.27 | 4.13 |
| ff_3v6_85c (crossing) | 4.95 | 500.3 | 4.95 | 0.33 | 4.94 |
| ff_3v6_m20c_wcs (crossing) | 3.00 | 500.2 | 3.00 | 0.28 | 3.00 |
| ss_3v0_m20c_bcs (crossing) | 2.50 | 500.2 | 2.50 | 0.20 | 2.50 |
| tt_3v0_wcs (crossing) | 2.69 | 500.2 | 2.69 | 0.23 | 2.69 |

In the last column EN is let go once it is low, DIS is never driven, and each pin takes 10 nA from the supply, far more than the pad's own leakage. Only the keepers hold the pins low then, because the pull-downs copied from the reference diode sink a few pA once IBIAS stops. The run fails if either pin rises above 0.5 V or DCHG turns on. With both keepers taken out of a copy of the schematic, EN rose past 10 V in that run at tt.

The output leakage is the current that the sleeping output draws from a source that holds it at 0.2 V or at 2.8 V, in low-power mode with IBIAS on and DIS low. A positive current flows into VOUT and lets the electrode fall, and a negative one flows out of VOUT and lifts it. MOP dominates near VSS, with its gate clamped to VDD and nearly the whole supply across it. The hold time is how long 1 nF stays within 10 mV, 10 pC over the larger of the two currents. At 27 C and below, the figure at 2.8 V is almost all the simulator's 1 Tohm shunt on every node. The extracted RDIS is 20 strips with their heads, some 65 nodes at the electrode's voltage, and they draw about 0.18 nA at 2.8 V, where the buffer without the discharge block read 0.02 nA. Poly over field oxide leaks nothing of that order, so the hold time at tt and at the cold corners is far longer in silicon than stated.

| Corner | Leakage at 0.2 V (nA) | Leakage at 2.8 V (nA) | Hold time on 1 nF (ms) |
|---|---|---|---|
| tt | 0.008 | 0.191 | 52.5 |
| ss_3v0_85c | -0.082 | 0.133 | 75.2 |
| ss_3v0_m20c | 0.015 | 0.192 | 52.0 |
| ff_3v6_m20c | -0.033 | 0.193 | 51.7 |
| ff_3v0_85c (crossing) | -0.783 | -0.345 | 12.8 |
| ff_3v6_85c (crossing) | -0.972 | -0.390 | 10.3 |
| ff_3v6_m20c_wcs (crossing) | -0.033 | 0.193 | 51.7 |
| ss_3v0_m20c_bcs (crossing) | 0.015 | 0.192 | 52.0 |
| tt_3v0_wcs (crossing) | 0.010 | 0.190 | 52.7 |

The hot, fast crossings hold for about 10 ms, so a chip that sleeps longer at high temperature should expect a settling event on wake-up. A longer sleep is not a fault, because the wake-up ends in the same settling as an input step.

The wake-up time runs from EN rising to the last time that the electrode's capacitor node is 10 mV from VIN, with the electrode discharged to 0 V, DIS high as at the end of a discharge, and VIN at 2.8 V (wake bench). It contains the bias start-up, from EN rising to the bias-ready detector releasing the output gates, and then the settling of a nearly full-swing step. The wake-up limits are the settling limits, so the buffer wakes within its settling time.

| Corner | Wake-up, low-power (us) | Bias start-up, low-power (us) | Wake-up, fast (us) | Bias start-up, fast (us) |
|---|---|---|---|---|
| tt | 35.0 | 9.69 | 8.92 | 2.11 |
| ss_3v0_85c | 39.6 | 9.31 | 10.4 | 2.15 |
| ss_3v0_m20c | 29.3 | 10.6 | 8.31 | 2.28 |
| ff_3v6_m20c | 46.9 | 9.76 | 12.0 | 2.02 |
| ff_3v0_85c (crossing) | 39.7 | 8.26 | 10.4 | 1.93 |
| ff_3v6_85c (crossing) | 61.8 | 8.43 | 14.2 | 1.90 |
| ff_3v6_m20c_wcs (crossing) | 35.9 | 9.76 | 9.56 | 2.02 |
| ss_3v0_m20c_bcs (crossing) | 37.0 | 10.6 | 10.1 | 2.28 |
| tt_3v0_wcs (crossing) | 31.4 | 9.59 | 8.75 | 2.12 |

The wake-up at tt on the extracted transistors and on the model fitted at the same corner, in each mode (`make plot-wake`, which runs the model bench at tt and plots its run folder):

![wake-up](wake.png)

## Active discharge

When the panel is switched off, the electrode should not keep its charge, because charge left on it stresses the display medium and shows on the next power-on. With EN low, DIS high closes the discharge switch, and the electrode falls to VSS through RDIS, an rppd resistor of about 44 kohm on the pad side, and two 2 um HV NMOS switches in series. The switch gate DCHG is SLEEP and DIS, made from static gates in the bias block, so DIS does nothing while the buffer is awake and the switch opens the moment EN rises. A wake-up from a discharged electrode is then the wake bench's case, which the wake rows judge with DIS held high.

| EN | DIS | State |
|---|---|---|
| 1 | either | awake, the buffer drives the electrode and the switch is open |
| 0 | 0 | asleep, output high impedance, the electrode holds its charge |
| 0 | 1 | asleep, the electrode discharges to VSS through RDIS |

RDIS sits between the pad and the switches, so the pad touches only poly over field oxide and no new junction hangs on VOUT. It also limits what a pad excursion below VSS can inject into the switch's drain. The two switches in series leak about half as much as one. At ff_3v6_85c the worst output leakage, at 0.2 V where MOP sources, fell from 0.987 to 0.972 nA when the block was drawn, mostly through the simulator's shunts on the resistor's nodes, which sink against MOP. An open DIS pin that was low stays low, because its keeper, a weak NMOS gated by the inverted pin, needs no IBIAS, and a pin driven high draws nothing from it. EN has the same kind of keeper, gated by SLEEP.

The discharge bench starts asleep with the electrode at 2.8 V and raises DIS at 20 us. The time runs to 10 mV at the capacitor node, and the peak is the largest current out of VOUT. It runs again from VDD - 0.15 V, where the current is largest. The figures come from `signoff sim signoff/vcom.toml discharge` at the four corners and `signoff sim crossings/vcom_crossings.toml discharge` at the crossings, on the extracted buffer, and the model's resistance and time from the model bench at the same four corners.

| Corner | From 2.8 V (us) | From VDD - 0.15 V (us) | Peak from 2.8 V (uA) | Peak from VDD - 0.15 V (uA) | Model R_DIS (kohm) | Model from 2.8 V (us) |
|---|---|---|---|---|---|---|
| tt | 272 | 278 | 58.0 | 65.2 | 48.1 | 272 |
| ss_3v0_85c | 303 | 303 | 52.1 | 53.1 | 53.5 | 302 |
| ss_3v0_m20c | 295 | 296 | 53.5 | 54.4 | 52.1 | 295 |
| ff_3v6_m20c | 244 | 254 | 64.6 | 79.5 | 43.2 | 244 |
| ff_3v0_85c (crossing) | 276 | 277 | 57.2 | 58.2 | | |
| ff_3v6_85c (crossing) | 275 | 285 | 57.4 | 70.7 | | |
| ff_3v6_m20c_wcs (crossing) | 293 | 304 | 53.8 | 66.3 | | |
| ss_3v0_m20c_bcs (crossing) | 246 | 247 | 64.1 | 65.2 | | |
| tt_3v0_wcs (crossing) | 297 | 298 | 53.1 | 54.0 | | |

The limits are 500 us for the time and 100 uA for the peak. The resistance in the model is the whole path, RDIS with the switches and the heads of its 20 strips, and it is about 10% above the drawn 44 kohm. The largest current, 79.5 uA, flows at ff_3v6_m20c from 3.45 V, where the resistors are at their low corner. The model's discharge time is within 0.06% of the transistors' at every corner (row model_discharge). The discharge at tt on the extracted transistors and on the model, from the model bench's run (`make plot-discharge`):

![discharge](discharge.png)

The discharge needs VDD, because DCHG is driven from it. A chip that wants a controlled discharge asserts DIS with EN low and keeps VDD up for the discharge time, 303 us at the slowest corner, before it removes the supply. When the supply is lost with DIS low, the electrode discharges through MOP's drain junction into what remains on VDD, as the section on loss of supply below describes.

## Drive, small steps and noise

These figures come from the benches in benches/datasheet on the extracted buffer at the four corners, run by `make datasheet` (`signoff sim datasheet/vcom_datasheet.toml BENCH --corner CORNER`), which gathers every printed figure in build/datasheet.log. No row of the specification judges them.

The short-circuit current is what the closed loop drives into an output held at a rail by a 0 V source, with VIN 0.15 V from the other rail. The slew rate is taken at the electrode's capacitor node between 10% and 90% of the settle bench's step (0.2 V to 2.8 V and back into 1 nF with 200 ohm). The falling edge is the slower one except at ff_3v6_m20c.

| Corner | Short circuit, sourcing, low-power / fast (uA) | Short circuit, sinking, low-power / fast (uA) | Slew, rising, low-power / fast (V/us) | Slew, falling, low-power / fast (V/us) |
|---|---|---|---|---|
| tt | 180 / 663 | 153 / 513 | 0.140 / 0.597 | 0.123 / 0.413 |
| ss_3v0_85c | 156 / 623 | 131 / 456 | 0.138 / 0.523 | 0.111 / 0.380 |
| ss_3v0_m20c | 245 / 843 | 199 / 639 | 0.196 / 0.654 | 0.154 / 0.493 |
| ff_3v6_m20c | 203 / 693 | 172 / 562 | 0.082 / 0.324 | 0.132 / 0.437 |

The same deck saves the driving gate and the current out of VOUT. The gate move is taken from the gate's resting value, just before the edge, to the instant that the electrode passes 1.5 V, and the output current is given over the part of the edge where the electrode is between 10% and 90% of the step, with its peak over the whole edge. In low-power mode the driving gate moves 0.20 to 0.34 V, and the output slews at 56 to 231 uA with peaks up to 323 uA, against an output quiescent current of 1.9 to 2.2 uA (model bench, MOP meter at VDD/2). That is a rise of 1.4 to 2.1 decades. The current is highest in the first microseconds of an edge and falls as the electrode approaches the target, because the drain voltage of the output device falls with it. At ff_3v6_m20c the rising edge is the slow one, and its gate moves only 0.20 V.

| Corner | Mode | Gate move at 1.5 V, rising / falling (V) | Output current, rising, 10% to 90% (uA) | Output current, falling, 10% to 90% (uA) | Peak, rising / falling (uA) |
|---|---|---|---|---|---|
| tt | low-power | 0.29 / 0.30 | 133 to 144 | 57 to 139 | 234 / 183 |
| ss_3v0_85c | low-power | 0.34 / 0.33 | 68 to 148 | 56 to 123 | 203 / 149 |
| ss_3v0_m20c | low-power | 0.33 / 0.32 | 91 to 231 | 69 to 186 | 323 / 251 |
| ff_3v6_m20c | low-power | 0.20 / 0.27 | 78 to 86 | 60 to 151 | 246 / 154 |
| tt | fast | 0.46 / 0.45 | 446 to 615 | 205 to 483 | 815 / 503 |
| ss_3v0_85c | fast | 0.52 / 0.50 | 264 to 599 | 191 to 437 | 758 / 545 |
| ss_3v0_m20c | fast | 0.50 / 0.48 | 352 to 818 | 251 to 612 | 1044 / 783 |
| ff_3v6_m20c | fast | 0.30 / 0.41 | 312 to 332 | 215 to 511 | 852 / 512 |

A small step at VIN = 1.65 V shows the loop's damping (step bench, benches/step.sp, steps of 10 mV and 100 mV up and down, each load with 200 ohm). The overshoot is taken at the capacitor node, in percent of the step, and the table gives the larger of the rising and the falling step of each size. The figures come from the sign-off rows overshoot_lp and overshoot_fast (`signoff sim signoff/vcom.toml step --corner CORNER`), which allow 10%. The 1 nF electrode never overshoots. At 100 pF, the smallest load for which the loop is specified stable, the overshoot reaches 6.3% in low-power mode and 1.9% in fast mode at ss_3v0_m20c, where the phase margin is lowest. The 100 mV step rings more than the 10 mV step in low-power mode, because the class-AB output current, and the crossover with it, rises with the error.

| Corner | 100 pF, low-power, 10 / 100 mV (%) | 100 pF, fast, 10 / 100 mV (%) | 1 nF, both modes (%) |
|---|---|---|---|
| tt | 0 / 1.3 | 0.82 / 0.07 | 0 |
| ss_3v0_85c | 0 / 0 | 0.36 / 0.04 | 0 |
| ss_3v0_m20c | 2.4 / 6.3 | 1.9 / 0.19 | 0 |
| ff_3v6_m20c | 1.3 / 3.2 | 0.96 / 0.10 | 0 |

The output noise is a small-signal estimate from `.noise` at VOUT with the electrode load and VIN at VDD/2, integrated from 10 Hz to 1 MHz (noise bench). The density falls from 200 to 343 nV/rtHz at 1 kHz to 31 to 41 nV/rtHz at 100 kHz. Halving the fold diodes of the summing stage and their gate-node copies, for the loop's margin, raised the density at 1 kHz by about a third, from 215 to 291 nV/rtHz in low-power mode at tt (the noise deck on the schematic with and without that change), because their flicker noise grows as their area falls. The kit's rppd resistors do make thermal noise in `.noise`: a separate run of one 5.2 kohm rppd at 27 C gave 9.29 nV/rtHz, which is sqrt(4kTR). ngspice's devices are silent in a transient, so no transient run shows this noise.

| Corner | Low-power, 10 Hz to 1 MHz (uV rms) | Low-power at 1 kHz / 100 kHz (nV/rtHz) | Fast, 10 Hz to 1 MHz (uV rms) | Fast at 1 kHz / 100 kHz (nV/rtHz) |
|---|---|---|---|---|
| tt | 33.8 | 291 / 35.7 | 29.6 | 232 / 35.6 |
| ss_3v0_85c | 37.9 | 343 / 33.9 | 33.6 | 271 / 40.8 |
| ss_3v0_m20c | 32.3 | 268 / 38.0 | 27.9 | 216 / 32.7 |
| ff_3v6_m20c | 30.3 | 247 / 36.4 | 26.1 | 200 / 30.9 |

## Power-on and loss of supply

At power-on the supply ramps from 0 V to its corner value in 100 us, with VIN at half the final supply through 1 kohm and the reference on from the start (power_on bench). With EN tied to the ramping supply through 1 kohm, the buffer pulls a discharged electrode up to VIN before the supply is complete. It is within 10 mV of VIN once the supply passes 1.96 to 2.14 V in low-power mode and 1.66 to 1.90 V in fast mode, 22 to 37 us before the supply reaches 90% of its value, and it overshoots VIN by at most 0.4 mV. The VDD pin's current peaks at 136 to 215 uA in low-power mode and 518 to 1125 uA in fast mode while the electrode is charged. With EN and DIS held low, the buffer stays asleep through the ramp and the VDD pin draws at most 5.6 uA. An electrode that was left charged (1.65 V in the bench) while the supply was at 0 V does not keep its charge. It discharges through the drain junction of MOP into the unpowered VDD rail, with a peak of 3.4 to 3.7 mA out of the VDD pin that only the 200 ohm limits, and ends 1.24 to 1.33 V lower. Any CMOS output does the same, so a chip that must hold the electrode keeps VDD up.

When the supply is lost, it falls from its corner value to 0 V in 10 us while the buffer holds the electrode at 2.8 V, and VIN, MODE, EN and the reference fall with it while DIS stays low (power_loss bench). Once the supply falls below the electrode, the charge leaves through MOP's drain junction into the VDD rail. Of the electrode's 2.8 nC, 2.34 to 2.58 nC leaves through VOUT, and 2.17 to 2.42 nC in low-power mode and 1.67 to 1.94 nC in fast mode flows back out of the VDD pin. The rest, 0.12 to 0.17 nC in low-power mode and 0.65 to 0.90 nC in fast mode, is sunk to VSS by MON while the buffer still follows VIN down. The current out of VOUT peaks at 297 to 355 uA in low-power mode and 450 to 554 uA in fast mode. The output devices' own junction currents cannot be read apart in the extracted netlist, because the kit's MOS model keeps its junctions inside the device, so the VOUT current is their sum with the channel currents. The electrode is left at 0.27 to 0.53 V 10 us after the supply reaches 0 V, and at 0.21 to 0.46 V after 100 us, below the junction's turn-on.

| Corner | Electrode 10 us / 100 us after, low-power (V) | Out of the electrode / out of the VDD pin, low-power (nC) | Peak out of VOUT, low-power / fast (uA) |
|---|---|---|---|
| tt | 0.422 / 0.339 | 2.46 / 2.33 | 326 / 554 |
| ss_3v0_85c | 0.343 / 0.251 | 2.55 / 2.42 | 311 / 450 |
| ss_3v0_m20c | 0.531 / 0.461 | 2.34 / 2.17 | 297 / 494 |
| ff_3v6_m20c | 0.450 / 0.378 | 2.42 / 2.30 | 355 / 520 |

## Sensitivity to the reference current

The chip supplies IBIAS untrimmed, and every current in the buffer is a fixed multiple of it. The quiescent current follows the reference in proportion, while the settling time rises steeply as the reference falls, because the slew current rises steeply with the tail current. A reference 20% low lengthens settling by 43% to 56% at tt and the slow corners. The figures come from the settle and iq benches on the extracted buffer with the reference current swept (`make plot-reference`, which runs `signoff sim signoff/vcom.toml settle iq --at iref=...` at each corner and plots the values that it leaves).

| Reference (uA) | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 |
|---|---|---|---|---|---|
| Settling, low-power, tt (us) | 47.8 | 37.7 | 30.6 | 25.3 | 21.4 |
| Settling, low-power, ss_3v0_85c (us) | 56.3 | 44.4 | 36.0 | 29.8 | 25.1 |
| Settling, low-power, ss_3v0_m20c (us) | 36.3 | 28.6 | 23.2 | 19.2 | 16.2 |
| Settling, fast, tt (us) | 13.5 | 11.2 | 9.46 | 8.16 | 7.16 |
| Settling, fast, ss_3v0_85c (us) | 15.3 | 12.6 | 10.7 | 9.22 | 8.09 |
| Settling, fast, ss_3v0_m20c (us) | 11.1 | 9.15 | 7.74 | 6.69 | 5.87 |
| Quiescent current, low-power, tt (uA) | 5.36 | 6.03 | 6.69 | 7.36 | 8.02 |
| Quiescent current, low-power, ss_3v0_85c (uA) | 5.18 | 5.83 | 6.47 | 7.12 | 7.76 |
| Quiescent current, low-power, ss_3v0_m20c (uA) | 5.36 | 6.03 | 6.69 | 7.36 | 8.02 |
| Quiescent current, fast, tt (uA) | 25.1 | 28.2 | 31.3 | 34.3 | 37.4 |
| Quiescent current, fast, ss_3v0_85c (uA) | 24.3 | 27.3 | 30.3 | 33.3 | 36.3 |
| Quiescent current, fast, ss_3v0_m20c (uA) | 25.0 | 28.0 | 31.1 | 34.1 | 37.1 |

The sweep ran from 0.3 to 0.7 uA, and at ff_3v6_m20c too for settling. Every settling row holds at the four sign-off corners for a reference from 0.35 uA upward (settle_lp 74.6 us at ff_3v6_m20c and settle_fast 19.0 us at ss_3v0_85c at 0.35 uA), and settle_lp fails at 0.30 uA (104.7 us at ff_3v6_m20c and 100.6 us at ss_3v0_85c). On the other side, the low-power quiescent current at tt reaches its 8 uA near 0.598 uA (8.02 uA at 0.60 uA, interpolated). The reference must therefore stay within 30% below and 20% above 0.5 uA, from 0.35 to 0.598 uA, over the bias generator's own process and temperature spread. At 3.6 V and 85 C settle_lp fails at 0.35 uA, so there the window's lower end is not enough. The window is narrower above than it was before the NMOS bias master was corrected, because the low-power quiescent current at 0.5 uA rose with it from 6.14 to 6.69 uA.

![reference current](reference.png)

## Curves

The step of the settle bench on the transistors and on the model, at tt. The transistors are the extracted buffer, and the model is fitted at the same corner by the model bench (`make plot-settling`, which runs `signoff sim signoff/vcom.toml model --corner tt` and plots its run folder).

![settling](settling.png)

Supply rejection from 10 Hz to 10 MHz at tt, from VDD and from VSS, in both modes, with VIN at VDD/2 and the electrode load. It comes from the schematic (`make plot-psrr`, benches/plots/psrr.sp). At 10 kHz it reads 61.9 dB from VDD in low-power mode and 63.4 dB from VDD in fast mode, where VDD is the worse rail in both modes. These figures hold at VIN = VDD/2, and near the ends of the input range the rejection is lower.

![supply rejection](psrr.png)

Phase margin against the load capacitance from 100 pF to 1 nF, with the 200 ohm kept, at tt and at ss_3v0_m20c, for VIN of 0.2 V, VDD/2 and VDD - 0.2 V. It comes from the schematic with the loop-break method of the stability bench (`make plot-phase-margin`, benches/plots/phase_margin.sp). The lowest is 78.5 deg, at ss_3v0_m20c with 100 pF in low-power mode and VIN at VDD/2, and the lowest in fast mode is 84.8 deg at the same point. The extracted buffer gives 71.7 deg and 76.1 deg there, because of the wiring on the gate nodes (see the table above), and the dashed line marks the own rows' 60 deg.

![phase margin](phase_margin.png)

The tail currents against VIN show the adaptive biasing at work, and the output devices' quiescent current rises by about 12% from VIN of 0.2 V to VDD - 0.2 V. Both come from the schematic at tt (`make plot-curves`, benches/plots/curves.sp).

![tail currents](adaptive_tails.png)

![output quiescent current](output_quiescent.png)

Quiescent current at the four corners in both modes, and its spread over 20 mismatch samples at tt, from the schematic (`make plot-quiescent`, benches/plots/quiescent.sp). At tt the 20 samples run from 6.19 to 7.40 uA in low-power mode (sigma 0.31 uA) and from 29.6 to 33.7 uA in fast mode (sigma 1.0 uA). The added devices of the discharge and the keepers take mismatch draws of their own, so these are other samples than before, and the earlier 20 gave a sigma of 0.18 uA. The 50 samples of the row iq_lp_3sigma on the extracted buffer give 0.35 uA about a mean of 6.73 uA. The nominal tt figure, 6.69 uA, is the one that the specification limits, and the extracted buffer gives 6.69 uA too.

![quiescent current](quiescent_current.png)

## Real-number model

model/vcom_buffer.sv is a real-number SystemVerilog model of the whole buffer for full-chip simulation, run in Icarus (`iverilog -g2012`). It takes VIN and VDD as reals, VDD with any ripple on it, and MODE, EN and DIS as logic levels, and it drives the electrode's series R and C itself (parameters R_LOAD and C_LOAD, 200 ohm and 1 nF by default). It gives VOUT and the electrode voltage. It steps at a fixed 10 ns, fifty steps in a period at 2 MHz, the highest switching frequency of the boost converter.

The model follows the circuit's own chain of cause and effect. The tail current that the input pairs can steer is set by VIN and reduced by the pair that has cut off,

    I_T = I_N(VIN) S((max(VIN, VOUT) - V_N) / w_N) + I_P(VIN) S((V_P - min(VIN, VOUT)) / w_P),

where S is the logistic function, because the NMOS pair's sources follow the higher of its two gates and the PMOS pair's the lower. That is what makes a step from 0.2 V to 1.65 V slower per volt than the full-swing step, as row R7 of the design review describes. The error e = VIN + V_os(VIN) - VOUT makes a signal current I_T tanh(e / (2 n UT)), which reaches the gate nodes through their pole, tau ds/dt = I_T tanh(...) - s. The output current is the class-AB law A(s) = 2 I_Q sinh(g s), with g = R_T / (n UT) of the gate nodes, brought to the slew current I_slew when the whole tail is steered. The slew current is K (I_T / 1 uA)^p exp(lambda V_DS), where V_DS is the drain voltage of the output device that is on. Where A(I_T) passes I_slew the current is clipped softly, 1/I^k = 1/A(s)^k + 1/I_slew^k - 1/A(I_T)^k, and where it falls short it is raised as A(s) (1 + (I_slew/A(I_T) - 1)(s/I_T)^k). Both edges have their own g, n and k. Supply ripple adds g_s (1 + s/w_z1)(1 + s/w_z2) / ((1 + s/w_p1)(1 + s/w_p2)) (VDD - VDD_0) to the output current, as two first-order sections stepped in the bilinear form, which keeps the response at 2 MHz within 0.3% wherever a corner lies. The output current then charges the load, and VOUT is the electrode voltage plus the drop on the 200 ohm. Each step is solved by backward Euler, with the signal current found by bisection, because the series resistor closes a stiff loop from the output current back to the error.

With EN low the output current is only the leakage I_L(VOUT), a straight line between its values at 0.2 V and 2.8 V and held beyond them, so the electrode droops by I_L / C_LOAD. With EN low and DIS high the output is the discharge resistance R_DIS to VSS instead, so the electrode decays as exp(-t / ((R_LOAD + R_DIS) C_LOAD)) and reaches 10 mV from 2.8 V after (R_LOAD + R_DIS) C_LOAD ln(280). DIS is ignored while EN is high, as in the transistors, whose switch is driven from SLEEP. When EN rises the discharge stops at once, the output stays at its leakage for the release time t_r, the bias start-up of the transistors, and the loop then starts with s = 0. A run that begins with EN low starts with the electrode at 0 V.

Its parameters come from the extracted buffer at each corner, through the command bench benches/model/model.tcl (bench model). The bench meters the tails and the output PMOS in the extracted netlist with 0 V sources. It runs benches/model/characterise.sp, which sweeps the tails against VIN, the rest point and quiescent current against VIN, the output current against VOUT with VIN at 0.2 V, VDD/2 and 2.8 V, and against the error around those three points, and measures the short-circuit transconductance from VIN against frequency. benches/model/supply.sp measures the closed-loop response from VDD to VOUT on the electrode load, benches/model/wake.sp runs the wake bench's case and holds the sleeping output at 0.2 V and 2.8 V, and benches/model/discharge.sp sweeps the current into the sleeping output with DIS high from 10 mV to 2.8 V and runs the discharge bench's case. R_DIS is the mean of V / I over ln V across that sweep. A capacitor discharged by the measured I(V) takes C times the integral of dV / I, which is C ln(280) times that mean, so R_DIS gives the same discharge time as the measured current. Then benches/model/fit.tcl fits the parameters, and the bench writes them to vcom_buffer.par in its run folder. The supply path is fitted to the closed-loop response taken back through the model's own loop, g_s = H (1 + G Z) / Z with G the model's transconductance and gate pole and Z the load, because the transistors' feedback through VFB lags otherwise than their transconductance from VIN, and the supply also moves the offset. Finally the bench runs benches/model/steps.sp (the settle bench's step, the mid-range step and 50 mV of 1 MHz ripple on VDD), the wake case and the discharge case on the transistors and model/vcom_buffer_run.sv on the model, and measures both with one Tcl procedure. The meters need the buffer's devices in one subcircuit, so a netlist whose blocks are subcircuits, as the schematic's are, is flattened into vcom_buffer first. A full-chip simulation takes the parameter file of its corner from build/signoff/vcom/spec/model/CORNER/ after `make test`.

The parameters at tt, from `signoff sim signoff/vcom.toml model --corner tt` on the extracted buffer:

| Parameter | From | tt, low-power | tt, fast |
|---|---|---|---|
| N pair tail at VDD/2 | tail meter, VIN swept with VOUT held high | 0.563 uA | 2.81 uA |
| P pair tail at VDD/2 | tail meter, VIN swept with VOUT held low | 0.578 uA | 2.85 uA |
| Output quiescent current I_Q at VDD/2 | MOP meter at the rest point | 2.00 uA | 9.84 uA |
| Short-circuit transconductance G0 at VDD/2 | VIN to output current, 1 kHz | 318 uS | 1462 uS |
| A1 / n = G0 UT / (2 I_Q) | from the two above | 2.06 | 1.92 |
| Gate-node pole | -3 dB of the short-circuit transconductance | 2.25 MHz | 6.99 MHz |
| Slew current, sourcing (VIN 2.8 V, VOUT 0.2 V) | fit of the output sweeps | 149 uA | 635 uA |
| Slew current, sinking (VIN 0.2 V, VOUT 2.8 V) | fit of the output sweeps | 147 uA | 501 uA |
| N pair cut-off V_N | tail meter, VOUT swept with VIN at 0.2 V | 0.550 V | 0.627 V |
| P pair cut-off V_P | tail meter, VOUT swept with VIN at 2.8 V | 2.73 V | 2.63 V |
| Supply transconductance g_s at DC | closed-loop supply response | 225 nA/V | 770 nA/V |
| Its zeros | closed-loop supply response | 21.2 kHz, 528 kHz | 78.9 kHz, 1.44 MHz |
| Its poles | closed-loop supply response | 243 kHz, 6.43 MHz | 541 kHz, beyond 100 MHz |
| Release time t_r | wake case, EN rising to HOLD falling | 9.70 us | 2.11 us |
| Leakage sourced into the electrode at 0.2 V and 2.8 V | sleeping output held by a source | -8.0 pA, -188 pA | -8.1 pA, -188 pA |
| Discharge resistance R_DIS | sleeping output with DIS high, 10 mV to 2.8 V | 48.1 kohm | 48.1 kohm |
| rms error of the static fit, sourcing and sinking | error sweeps, weighted by settling time | 1.9% and 2.2% | 1.3% and 1.5% |
| rms error of the supply fit, 10 Hz to 2 MHz | log magnitude | 0.07 dB | 0.13 dB |

The leakage at tt is so small that the simulator's 1 Tohm shunts on VOUT, on the electrode node and on the nodes of the extracted discharge resistor are most of it.

The model's agreement with the extracted buffer at each corner, each fitted at its own corner (`signoff sim signoff/vcom.toml model` at the four corners, the same bench as in the full sign-off run):

| Corner | model_lp | model_fast | model_midrange_lp | model_midrange_fast | model_ripple_lp | model_ripple_fast | model_wake_lp | model_wake_fast | model_discharge |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.52% | 2.64% | 2.65% | 4.31% | 0.00 dB | 0.41 dB | 1.50% | 2.25% | 0.051% |
| ss_3v0_85c | 2.33% | 2.18% | 2.81% | 3.78% | 0.17 dB | 0.48 dB | 1.46% | 0.51% | 0.054% |
| ss_3v0_m20c | 2.40% | 1.77% | 1.74% | 3.47% | 0.07 dB | 0.38 dB | 0.40% | 0.27% | 0.050% |
| ff_3v6_m20c | 2.28% | 3.15% | 4.31% | 3.96% | 0.14 dB | 0.34 dB | 0.09% | 0.82% | 0.048% |

At tt the settle bench's step takes 30.61 us on the transistors and 29.83 us on the model in low-power mode (the later edge of each), and 9.46 us and 9.21 us in fast mode. The wake-up takes 34.97 us and 35.49 us in low-power mode, and 8.92 us and 9.12 us in fast mode. The output ripple at 1 MHz is 0.133 mV and 0.133 mV peak to peak in low-power mode, and 0.115 mV and 0.120 mV in fast mode. The discharge from 2.8 V to 10 mV takes 272.2 us and 272.1 us.

The model does not represent the first half microsecond of a large step, where the transistors' output current rises above the slew current of the DC sweeps for some 0.3 us. It takes a mode change as instant, it does not represent power-up or a supply below its corner value, and it has no noise. An X or Z on MODE or EN, or on DIS while EN is low, makes both outputs NaN. model/vcom_buffer_tb.sv is a self-checking testbench in CI, on parameters of known answer written by tests/cases/model_known.tcl. It checks the final value, the small-signal settling time against C (1 + G0 R) / G0 ln(10), the slew of 0.1 V/us, the final value and settling after a mode change, the ripple at 100 kHz against g_s |1 + jf/f_z| / |1 + jf/f_p| |Z / (1 + G0 Z)| with one zero and one pole, the held electrode asleep with no leakage and no load current, the droop at I_L / C_LOAD, the release time in each mode, the small-signal wake-up at t_r plus the settling time, the slew on a fast wake-up, DIS ignored while awake and with no effect asleep while low, the discharge from 2.8 V to 10 mV against (R_LOAD + R_DIS) C_LOAD ln(280) with VOUT at R_DIS / (R_LOAD + R_DIS) of the electrode, a discharge that starts on entering sleep with DIS high and stops the moment EN rises, and the NaN outputs on an unknown MODE or EN, or an unknown or floating DIS asleep.

## Layout

The buffer is 58,338 um2 in Metal1 to TopMetal1. Each block is drawn by a short Magic Tcl script from the kit's device generators, with its matched devices placed by hand. The input pairs are common-centroid rows between dummies, the mirrors of the adaptive bias, the bias block and the summing stages are interdigitated with dummies at the row ends, and the gate resistors are one folded rppd array with a dummy strip at each end. Every block sits in its own substrate-tie ring, and the top script joins the blocks' Metal4 pads with Metal5 stubs to TopMetal1 trunks that carry the pins.

![layout](layout.png)

Our own script, scripts/layout_rules.tcl, measures two of the kit's rules on the flattened buffer in Magic (`make rules`), and the guard rings of the devices on VOUT. The own tests of `make test` run it on the buffer too, and fail when a margin is negative or a ring is open. Every part of an N+ area outside a well lies within 13.95 um of a substrate tie, a margin of 6.05 um on LU.b's 20 um. The closest wide-metal spacing is 0.30 um on Metal2 and on Metal3 beside 2 um wide straps, a margin of 0.06 um on the 0.24 um rule, and the buffer has no TopMetal2. MON sits in a closed substrate-tie ring of its own, 7.6 um by 13.9 um, and MOP in the closed tap ring of its N-well, as the kit's layout rules ask for devices on a pad (latch-up, section 7.2.1). The discharge block touches the pad only through RDIS, poly over field oxide, so no junction of it is on VOUT. Its switches sit in a closed substrate-tie ring of their own inside the output block's outer ring, between MON's ring and the tie row under MOP's N-well.
