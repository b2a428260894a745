# VCOM buffer datasheet

The VCOM buffer holds the common electrode of a display panel at the voltage on VIN. The electrode looks like 1 nF in series with 200 ohm. The buffer is a unity-gain, rail-to-rail, class-AB amplifier on IHP SG13G2, built only from sg13_hv MOS devices and rppd resistors, and it runs from 3.0 to 3.6 V between -20 and 85 C. It has two static modes. Low-power mode draws at most 8 uA and is meant for a panel that is holding still, and fast mode draws at most 40 uA for a panel that is being driven.

## How it works

The signal passes through three stages, and every current in them is a fixed multiple of a unit current Iu. The bias block takes the 0.5 uA reference on IBIAS and sets Iu to 0.1 uA in low-power mode and 0.5 uA in fast mode.

The input stage is a complementary pair, an NMOS pair for the upper part of the range and a PMOS pair for the lower part. Both pairs run in weak inversion, so their transconductance is set by their tail currents. An adaptive bias block keeps the sum of the two tails nearly constant. It senses each pair with a small replica driven from VIN, and when one pair runs out of headroom near a rail its spare current goes to the other pair's tail. In the middle of the range each tail carries about 0.6 uA in low-power mode, and near a rail the pair that still works carries about 1.2 uA.

Two summing stages fold the drain currents of both pairs onto the gate nodes GP and GN of the output devices. Each gate node returns through a gate resistor to a diode-connected replica of its output device, so with no signal the output device copies the replica and the quiescent current is set by that translinear loop. A signal current through the gate resistor moves the gate by up to about 0.45 V, which raises the output current by about three decades. That is how the buffer slews its 1 nF without a slew-boost circuit. The load capacitor is the dominant pole, so there is no Miller capacitor, and the gate resistors are cut to one fifth in fast mode so that the gate-node pole stays well above the loop crossover in both modes.

A step of the input is followed in three phases. First the output current sits near the slew current that the steered tail current allows. Then, within some 50 mV of the target, the output current falls as 2 I_Q sinh of the gate swing, and finally the loop settles linearly with the load's time constant. The settle bench's step of 0.2 V to 2.8 V takes 39.0 us in low-power mode and 10.4 us in fast mode at tt on the extracted buffer, inside the limits of 100 us and 25 us.

With EN low the buffer sleeps. A Schmitt trigger on EN opens the unit legs of the bias block, clamps VBP to VDD and VBN to VSS, and clamps the gate nodes GP to VDD and GN to VSS, so every current stops and the output is high impedance. The electrode keeps its charge, and the VDD pin draws a few nA. On wake-up the bias lines come up first, and a bias-ready detector, an NMOS copy of VBN against a PMOS copy of VBP at half weight, releases the gate nodes only once VBN is up. From an electrode at 0 V with VIN at 2.8 V the buffer wakes to within 10 mV in at most 56.7 us in low-power mode and 12.9 us in fast mode, inside the settling limits. The chip may keep IBIAS on or turn it off while the buffer sleeps.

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
| EN | input | CMOS, VDD domain, Schmitt trigger | 1 awake, 0 asleep with the output at high impedance; an open pin sleeps while IBIAS is on |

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
| settle_lp, 0.2 V to 2.8 V and back to within 10 mV | at most 100 us | 44.6 us | ss_3v0_85c | extracted | settle bench |
| settle_fast | at most 25 us | 11.7 us | ss_3v0_85c | extracted | settle bench |
| iq_lp, supply current with IBIAS, VIN = 1.65 V | at most 8 uA | 6.14 uA | tt | extracted | iq bench |
| iq_fast | at most 40 uA | 29.6 uA | tt | extracted | iq bench |
| dc_error_lp, worst \|VOUT - VIN\| from 0.15 V to VDD - 0.15 V | at most 20 mV | 9.85 mV | ss_3v0_85c, sample 11 | extracted | dc bench |
| dc_error_fast | at most 20 mV | 9.21 mV | ff_3v6_m20c, sample 18 | extracted | dc bench |
| psrr_lp, worse of VDD and VSS at 10 kHz | at least 40 dB | 59.9 dB | ss_3v0_85c | extracted | psrr bench |
| psrr_fast | at least 40 dB | 62.8 dB | ss_3v0_85c | extracted | psrr bench |
| pm_lp, 100 pF, 330 pF and 1 nF with 200 ohm | at least 45 deg | 56.6 deg | ss_3v0_m20c, 100 pF | extracted | stability bench |
| pm_fast | at least 45 deg | 51.4 deg | ss_3v0_m20c, 100 pF | extracted | stability bench |
| function_tt, whole buffer from supply ramp through steps, a sleep and a mode change | at most 20 mV | 3.55 mV | tt | extracted | function bench |
| function, the same at every corner | at most 20 mV | 3.72 mV | ss_3v0_85c | extracted | function bench |
| model_lp, settling of the model against the transistors, settle_lp's step | at most 15% | 2.76% | tt | model against extracted | model bench |
| model_fast | at most 15% | 2.35% | ff_3v6_m20c | model against extracted | model bench |
| wake_lp, EN rising, electrode from 0 V to within 10 mV of 2.8 V | at most 100 us | 56.7 us | ff_3v6_m20c | extracted | wake bench |
| wake_fast | at most 25 us | 12.9 us | ff_3v6_m20c | extracted | wake bench |
| thd, stretch, 10 kHz sine of 1.2 V amplitude, fast | at most 1% | 0.344% | tt | extracted | thd bench |
| model_midrange_lp, 0.2 V to 1.65 V and back | at most 15% | 2.37% | ss_3v0_85c | model against extracted | model bench |
| model_midrange_fast | at most 15% | 3.64% | tt | model against extracted | model bench |
| model_ripple_lp, output ripple from 50 mV of 1 MHz on VDD | at most 3 dB | 3.23 dB, unmet | ss_3v0_85c | model against extracted | model bench |
| model_ripple_fast | at most 3 dB | 4.51 dB, unmet | ff_3v6_m20c | model against extracted | model bench |
| iq_lp_3sigma, mean plus three sigma of 50 mismatch samples | at most 8 uA | 6.81 uA | tt | extracted | iq bench |
| sleep_current, VDD pin asleep, each mode, IBIAS on and off | at most 100 nA | 3.29 nA | ss_3v0_85c | extracted | sleep bench |
| sleep_leakage, output held at 0.2 V and 2.8 V asleep | at most 1 nA | 0.094 nA | ss_3v0_85c | extracted | sleep bench |
| hold, electrode through entry, 100 us and 1 us of sleep, wake-up and mode changes | at most 10 mV | 3.88 mV | ss_3v0_85c | extracted | hold bench |
| enable_stack, stretch, trigger input stack on a 1 ms EN ramp | at most 5 uA | 3.68 uA | ff_3v6_m20c | extracted | enable bench |

The drawn buffer passes the kit's DRC with no error and matches its schematic in LVS, in a second configuration, `signoff run signoff/vcom_layout.toml`, which also runs settle_fast at three corners on its extraction. The crossings of the operating ranges outside the four corners (3.0 V at 85 C and -20 C, 3.6 V at -20 C and 85 C, with the other passive corner) were run with `make crossings` on the extracted buffer and are recorded in crossings.md, all met.

Three planted faults show that the rows can fail. The fast-mode leg switch of the bias block wired to the wrong mode phase runs low-power mode at the fast unit current, 29.7 uA at tt, and the iq bench refuses the run. Miller capacitors of 1.35 pF from each gate node to VOUT put model_lp between 17.6% and 23.9% at the four corners, because the refitted model does not represent them. The sleep switch of the unit legs wired to the wrong enable phase draws 510 to 518 nA from the VDD pin asleep. A fourth fault, which swaps two fingers of the input pair in the layout, fails LVS.

The two model ripple rows miss their own 3 dB limit since the sleep mode and the repairs of the drawn buffer were built, and stand in the pending list. The curves, the model parameters and the model table below were made on the buffer before those changes and have not been remade since, so they show its earlier figures.

## Curves

The step of the settle bench on the transistors and on the model, at tt. The transistors are the extracted buffer, and the model is fitted at the same corner by the model bench (`make plot-settling`, which runs `signoff sim signoff/vcom.toml model --corner tt` and plots its run folder).

![settling](settling.png)

Supply rejection from 10 Hz to 10 MHz at tt, from VDD and from VSS, in both modes, with VIN at VDD/2 and the electrode load. It comes from the schematic (`make plot-psrr`, benches/plots/psrr.sp). At 10 kHz it reads 62.9 dB from VDD in low-power mode and 61.4 dB from VSS in fast mode.

![supply rejection](psrr.png)

Phase margin against the load capacitance from 100 pF to 1 nF, with the 200 ohm kept, at tt and at ss_3v0_m20c, for VIN of 0.2 V, VDD/2 and VDD - 0.2 V. It comes from the schematic with the loop-break method of the stability bench (`make plot-phase-margin`, benches/plots/phase_margin.sp). The lowest is 74.8 deg, at ss_3v0_m20c with 100 pF in low-power mode. The extracted buffer gives 67.6 deg there, because of the wiring on the gate nodes (see the table above).

![phase margin](phase_margin.png)

The tail currents against VIN show the adaptive biasing at work, and the output devices' quiescent current rises by about 11% from VIN of 0.2 V to VDD - 0.2 V. Both come from the schematic at tt (`make plot-curves`, benches/plots/curves.sp).

![tail currents](adaptive_tails.png)

![output quiescent current](output_quiescent.png)

Quiescent current at the four corners in both modes, and its spread over 20 mismatch samples at tt, from the schematic (`make plot-quiescent`, benches/plots/quiescent.sp). At tt the 20 samples run from 6.70 to 7.93 uA in low-power mode (sigma 0.31 uA) and from 31.5 to 35.4 uA in fast mode (sigma 1.19 uA). The nominal tt figure, 7.31 uA, is the one that the specification limits, and the extracted buffer gives 7.29 uA.

![quiescent current](quiescent_current.png)

## Real-number model

model/vcom_buffer.sv is a real-number SystemVerilog model of the whole buffer for full-chip simulation, run in Icarus (`iverilog -g2012`). It takes VIN and VDD as reals, VDD with any ripple on it, and MODE as a logic level, and it drives the electrode's series R and C itself (parameters R_LOAD and C_LOAD, 200 ohm and 1 nF by default). It gives VOUT and the electrode voltage. It steps at a fixed 10 ns, fifty steps in a period at 2 MHz, the highest switching frequency of the boost converter.

The model follows the circuit's own chain of cause and effect. The tail current that the input pairs can steer is set by VIN and reduced by the pair that has cut off,

    I_T = I_N(VIN) S((max(VIN, VOUT) - V_N) / w_N) + I_P(VIN) S((V_P - min(VIN, VOUT)) / w_P),

where S is the logistic function, because the NMOS pair's sources follow the higher of its two gates and the PMOS pair's the lower. That is what makes a step from 0.2 V to 1.65 V slower per volt than the full-swing step, as row R7 of the design review describes. The error e = VIN + V_os(VIN) - VOUT makes a signal current I_T tanh(e / (2 n UT)), which reaches the gate nodes through their pole, tau ds/dt = I_T tanh(...) - s. The output current is the class-AB law A(s) = 2 I_Q sinh(g s), with g = R_T / (n UT) of the gate nodes, brought to the slew current I_slew when the whole tail is steered. The slew current is K (I_T / 1 uA)^p exp(lambda V_DS), where V_DS is the drain voltage of the output device that is on. Where A(I_T) passes I_slew the current is clipped softly, 1/I^k = 1/A(s)^k + 1/I_slew^k - 1/A(I_T)^k, and where it falls short it is raised as A(s) (1 + (I_slew/A(I_T) - 1)(s/I_T)^k). Both edges have their own g, n and k. Supply ripple adds g_s (1 + s/w_z) / (1 + s/w_p) (VDD - VDD_0) to the output current. The output current then charges the load, and VOUT is the electrode voltage plus the drop on the 200 ohm. Each step is solved by backward Euler, with the signal current found by bisection, because the series resistor closes a stiff loop from the output current back to the error.

Its parameters come from the extracted buffer at each corner, through the command bench benches/model/model.tcl (bench model). The bench meters the tails and the output PMOS in the extracted netlist with 0 V sources. It runs benches/model/characterise.sp, which sweeps the tails against VIN, the rest point and quiescent current against VIN, the output current against VOUT with VIN at 0.2 V, VDD/2 and 2.8 V, and against the error around those three points, and also measures the short-circuit transconductance from VIN and from VDD against frequency. Then benches/model/fit.tcl fits the parameters, and the bench writes them to vcom_buffer.par in its run folder. Finally it runs benches/model/steps.sp (the settle bench's step, the mid-range step and 50 mV of 1 MHz ripple on VDD) on the transistors and model/vcom_buffer_run.sv on the model, and measures both with one Tcl procedure. A full-chip simulation takes the parameter file of its corner from build/signoff/vcom/spec/model/CORNER/ after `make test`.

| Parameter | From | tt, low-power | tt, fast |
|---|---|---|---|
| N pair tail at VDD/2 | tail meter, VIN swept with VOUT held high | 0.597 uA | 2.92 uA |
| P pair tail at VDD/2 | tail meter, VIN swept with VOUT held low | 0.663 uA | 3.18 uA |
| Output quiescent current I_Q at VDD/2 | MOP meter at the rest point | 2.19 uA | 10.4 uA |
| Short-circuit transconductance G0 at VDD/2 | VIN to output current, 1 kHz | 371 uS | 1208 uS |
| A1 / n = G0 UT / (2 I_Q) | from the two above | 2.19 | 1.50 |
| Gate-node pole | -3 dB of the short-circuit transconductance | 2.08 MHz | 6.84 MHz |
| Slew current, sourcing (VIN 2.8 V, VOUT 0.2 V) | fit of the output sweeps | 186 uA | 393 uA |
| Slew current, sinking (VIN 0.2 V, VOUT 2.8 V) | fit of the output sweeps | 185 uA | 319 uA |
| N pair cut-off V_N | tail meter, VOUT swept with VIN at 0.2 V | 0.552 V | 0.629 V |
| P pair cut-off V_P | tail meter, VOUT swept with VIN at 2.8 V | 2.72 V | 2.62 V |
| Supply transconductance at DC | VDD to output current | 266 nA/V | 998 nA/V |
| rms error of the static fit, sourcing and sinking | error sweeps, weighted by settling time | 2.0% and 2.2% | 1.1% and 1.6% |
| rms error of the supply fit, 10 Hz to 2 MHz | log magnitude | 0.17 dB | 0.13 dB |

The model's agreement with the extracted buffer at each corner, each fitted at its own corner, from the full sign-off run (model bench):

| Corner | model_lp | model_fast | model_midrange_lp | model_midrange_fast | model_ripple_lp | model_ripple_fast |
|---|---|---|---|---|---|---|
| tt | 2.74% | 3.03% | 3.44% | 4.64% | 0.01 dB | 1.02 dB |
| ss_3v0_85c | 2.41% | 2.69% | 3.14% | 4.13% | 0.01 dB | 0.82 dB |
| ss_3v0_m20c | 2.56% | 2.52% | 3.29% | 4.04% | 0.27 dB | 1.15 dB |
| ff_3v6_m20c | 1.80% | 1.95% | 3.61% | 4.31% | 0.02 dB | 1.18 dB |

At tt the settle bench's step takes 24.41 us on the transistors and 23.74 us on the model in low-power mode, and 13.68 us and 13.27 us in fast mode. The mid-range step takes 18.79 us and 19.44 us in low-power mode, and the output ripple at 1 MHz is 0.162 mV peak to peak on both in low-power mode.

The model does not represent the first half microsecond of a large step, where the transistors' output current rises to about 230 uA for some 0.3 us at tt in low-power mode, above the slew current of the DC sweeps. We have not traced where that current comes from. It also does not represent a mode change, which it takes as instant, or start-up, and it has no noise. An X or Z on MODE makes both outputs NaN. model/vcom_buffer_tb.sv is a self-checking testbench in CI, on parameters of known answer written by tests/cases/model_known.tcl. It checks the final value, the small-signal settling time against C (1 + G0 R) / G0 ln(10), the slew of 0.1 V/us, the final value and settling after a mode change, the ripple at 100 kHz against g A |Z / (1 + G0 Z)|, and the NaN outputs on an unknown mode.


## Layout

The buffer is 65,500 um2 in Metal1 to TopMetal1. Each block is drawn by a short Magic Tcl script from the kit's device generators, with its matched devices placed by hand. The input pairs are common-centroid rows between dummies, the mirrors of the adaptive bias, the bias block and the summing stages are interdigitated with dummies at the row ends, and the gate resistors are one folded rppd array with a dummy strip at each end. Every block sits in its own substrate-tie ring, and the top script joins the blocks' Metal4 pads with Metal5 stubs to TopMetal1 trunks that carry the pins.

![layout](layout.png)

Our own script, scripts/layout_rules.tcl, measures two of the kit's rules on the flattened buffer in Magic (`make rules`), and the guard rings of the devices on VOUT. The own tests of `make test` run it on the buffer too, and fail when a margin is negative or a ring is open. Every part of an N+ area outside a well lies within 15.15 um of a substrate tie, a margin of 4.85 um on LU.b's 20 um. The closest wide-metal spacing is 0.30 um on Metal2 and on Metal3 beside 2 um wide straps, a margin of 0.06 um on the 0.24 um rule, and the buffer has no TopMetal2. MON sits in a closed substrate-tie ring of its own, 7.6 um by 13.9 um, and MOP in the closed tap ring of its N-well, as the kit's layout rules ask for devices on a pad (latch-up, section 7.2.1).
