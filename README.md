# seiche-vcom

seiche-vcom is the VCOM buffer of a display power-management chip on IHP SG13G2. It holds the panel's common electrode (1 nF in series with 200 ohm) at the voltage on VIN. It is a rail-to-rail, class-AB, unity-gain buffer that runs from 3.0 to 3.6 V and from -20 to 85 C, on at most 8 uA in its low-power mode and 40 uA in its fast mode. Every device is a 3.3 V sg13_hv MOS, with rppd resistors and cap_cmim capacitors.

The input stage is a complementary pair with adaptive tail biasing by current subtraction. When one pair cuts off near a rail, its sense path hands the spare tail current to the other pair, so the transconductance stays nearly constant over the range. Two mirrored summing stages add both pairs' currents into the gate nodes GP and GN of a push-pull output. The gate resistors return to replica diodes of the output devices, and that translinear loop sets the quiescent current. The load is the dominant pole, so there is no Miller capacitor.

With EN low the buffer sleeps. A Schmitt trigger on EN gives SLEEP, which opens the unit legs of the bias block, clamps VBP to VDD and VBN to VSS, and asserts HOLD, whose clamps pull GP to VDD and GN to VSS. Every current stops and the output is high impedance, so the electrode keeps its charge. On wake-up the bias clamps release first. HOLD stays asserted until a bias-ready detector, an NMOS copy of VBN against a PMOS copy of VBP at half weight, sees VBN up, and only then are the output gates released.

When the panel is switched off, the chip asserts DIS while EN is low, and the electrode discharges to VSS through vcom_discharge, a 44 kohm rppd resistor RDIS on the pad side and two HV NMOS switches in series. The switch gate DCHG is SLEEP and DIS from static gates, so a DIS edge while awake never fights the output, and DCHG falls as soon as EN rises. EN and DIS each have a keeper that needs no IBIAS, so an open pin that was low stays low after IBIAS stops.

| EN | DIS | State |
|---|---|---|
| 1 | either | awake, the buffer drives the electrode |
| 0 | 0 | asleep, output high impedance, the electrode holds its charge |
| 0 | 1 | asleep, the electrode discharges to VSS through RDIS |

<table><tr><td>

```
 IBIAS, MODE, EN, DIS --> vcom_bias --VBP, VBN, FAST, FAST_B------------------+
                            |    \--HOLD, HOLD_B (asleep or bias not ready)--+
                            |     \--DCHG (asleep and DIS)--------------------+
 VIN ------+--> vcom_adaptive_bias --NTAIL, PTAIL--+                          |
           |                                       v                          v
           +-----------------------------> vcom_input --N1,N2,P1,P2--> vcom_summing --GP,GN--> vcom_output --> VOUT
 VFB ------------------------------------------^                                             (vcom_discharge)
```

</td><td><img src="doc/layout.png" alt="layout of the buffer" width="360"></td></tr></table>

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, and ground |
| VIN | input | voltage to be buffered, 0 to VDD |
| VFB | input | inverting input, tied to VOUT at the pad |
| VOUT | output | drives the electrode through its 200 ohm, 0.15 V to VDD - 0.15 V; high impedance asleep |
| IBIAS | input | 0.5 uA reference current sourced from VDD into the pin; may be turned off asleep |
| MODE | input | 0 for low-power (unit current Iu of 0.1 uA), 1 for fast (0.5 uA), static; an open pin selects low-power |
| EN | input | 1 awake, 0 asleep, Schmitt trigger; an open pin that was low stays asleep, IBIAS on or off |
| DIS | input | 1 discharges the electrode while EN is low, ignored while EN is high; an open pin that was low stays low |

## Results

Figures from the full sign-off run (`signoff run signoff/vcom.toml`, part of `make test`) on the netlist that Magic extracts from the drawn buffer, with the wiring capacitance between and inside the blocks. Each figure is the worst over the corners that its row names (tt, ss_3v0_85c, ss_3v0_m20c, ff_3v6_m20c), and over 20 fixed-seed mismatch samples at each corner for the dc rows.

| Row | Limit | Figure | Worst at | Source | Run |
|---|---|---|---|---|---|
| settle_lp | at most 100 us | 36.0 us | ss_3v0_85c | extracted | settle bench, signoff run signoff/vcom.toml |
| settle_fast | at most 25 us | 10.7 us | ss_3v0_85c | extracted | settle bench, signoff run signoff/vcom.toml |
| iq_lp | at most 8 uA | 6.69 uA | tt | extracted | iq bench, signoff run signoff/vcom.toml |
| iq_fast | at most 40 uA | 31.3 uA | tt | extracted | iq bench, signoff run signoff/vcom.toml |
| dc_error_lp | at most 20 mV | 13.8 mV | ff_3v6_m20c, sample 14 | extracted | dc bench, signoff run signoff/vcom.toml |
| dc_error_fast | at most 20 mV | 12.7 mV | ff_3v6_m20c, sample 14 | extracted | dc bench, signoff run signoff/vcom.toml |
| psrr_lp, VIN = VDD/2 | at least 40 dB | 61.0 dB | ss_3v0_85c | extracted | psrr bench, signoff run signoff/vcom.toml |
| psrr_fast, VIN = VDD/2 | at least 40 dB | 62.6 dB | ss_3v0_85c | extracted | psrr bench, signoff run signoff/vcom.toml |
| pm_lp | at least 45 deg | 71.7 deg | ss_3v0_m20c, 100 pF | extracted | stability bench, signoff run signoff/vcom.toml |
| pm_fast | at least 45 deg | 76.1 deg | ss_3v0_m20c, 100 pF | extracted | stability bench, signoff run signoff/vcom.toml |
| function_tt | at most 20 mV | 2.97 mV | tt | extracted | function bench, signoff run signoff/vcom.toml |
| function | at most 20 mV | 3.01 mV | ff_3v6_m20c | extracted | function bench, signoff run signoff/vcom.toml |
| model_lp | at most 15% | 2.52% | tt | model against extracted | model bench, signoff run signoff/vcom.toml |
| model_fast | at most 15% | 3.15% | ff_3v6_m20c | model against extracted | model bench, signoff run signoff/vcom.toml |
| wake_lp | at most 100 us | 46.9 us | ff_3v6_m20c | extracted | wake bench, signoff run signoff/vcom.toml |
| wake_fast | at most 25 us | 12.0 us | ff_3v6_m20c | extracted | wake bench, signoff run signoff/vcom.toml |
| thd (stretch) | at most 1% | 0.305% | tt | extracted | thd bench, signoff run signoff/vcom.toml |
| model_midrange_lp (own) | at most 15% | 4.31% | ff_3v6_m20c | model against extracted | model bench, signoff run signoff/vcom.toml |
| model_midrange_fast (own) | at most 15% | 4.31% | tt | model against extracted | model bench, signoff run signoff/vcom.toml |
| model_ripple_lp (own) | at most 3 dB | 0.17 dB | ss_3v0_85c | model against extracted | model bench, signoff run signoff/vcom.toml |
| model_ripple_fast (own) | at most 3 dB | 0.48 dB | ss_3v0_85c | model against extracted | model bench, signoff run signoff/vcom.toml |
| model_wake_lp (own), wake-up time, model against transistors | at most 15% | 1.50% | tt | model against extracted | model bench, signoff run signoff/vcom.toml |
| model_wake_fast (own) | at most 15% | 2.25% | tt | model against extracted | model bench, signoff run signoff/vcom.toml |
| iq_lp_3sigma (own), mean plus three sigma of 50 samples | at most 8 uA | 7.77 uA | tt | extracted | iq bench, signoff run signoff/vcom.toml |
| sleep_current (own), VDD pin asleep, IBIAS on and off, and EN and DIS open | at most 100 nA | 3.12 nA | ss_3v0_85c | extracted | sleep bench, signoff run signoff/vcom.toml |
| sleep_leakage (own), output held at 0.2 V and 2.8 V asleep | at most 1 nA | 0.193 nA | ff_3v6_m20c | extracted | sleep bench, signoff run signoff/vcom.toml |
| hold (own), electrode through entry, sleep, wake-up, mode changes and DIS edges | at most 10 mV | 1.53 mV | ss_3v0_85c | extracted | hold bench, signoff run signoff/vcom.toml |
| enable_stack (own, stretch), trigger input stack on a 1 ms ramp | at most 5 uA | 3.67 uA | ff_3v6_m20c | extracted | enable bench, signoff run signoff/vcom.toml |
| pm_lp_margin (own), as pm_lp | at least 60 deg | 71.7 deg | ss_3v0_m20c, 100 pF | extracted | stability bench, signoff run signoff/vcom.toml |
| pm_fast_margin (own) | at least 60 deg | 76.1 deg | ss_3v0_m20c, 100 pF | extracted | stability bench, signoff run signoff/vcom.toml |
| overshoot_lp (own), 10 mV and 100 mV steps up and down at 1.65 V | at most 10% | 6.33% | ss_3v0_m20c, 100 pF | extracted | step bench, signoff run signoff/vcom.toml |
| overshoot_fast (own) | at most 10% | 1.91% | ss_3v0_m20c, 100 pF | extracted | step bench, signoff run signoff/vcom.toml |
| model_discharge (own), discharge time of the model against the transistors | at most 15% | 0.054% | ss_3v0_85c | model against extracted | model bench, signoff run signoff/vcom.toml |
| discharge_time (own), asleep, DIS rising, 2.8 V to 10 mV | at most 500 us | 303 us | ss_3v0_85c | extracted | discharge bench, signoff run signoff/vcom.toml |
| discharge_peak (own), largest current out of VOUT, from 2.8 V and VDD - 0.15 V | at most 100 uA | 79.5 uA | ff_3v6_m20c, from 3.45 V | extracted | discharge bench, signoff run signoff/vcom.toml |

The drawn buffer has zero errors in the kit's DRC deck and matches its schematic in LVS (`signoff run signoff/vcom_layout.toml`). It is 58,338 um2. The loop keeps at least 60 deg of phase margin at every corner with 100 pF, and a small step into 100 pF overshoots at most 6.3%. The internal poles are budgeted in doc/pole_budget.md (`make pole-budget`). An open MODE pin falls to low-power through a weak pull-down (the iq bench's MODE-open run), and open EN and DIS pins that were low stay low through their keepers, with IBIAS on or off (the sleep bench's open-pin run). The sleep current is a few nA at the VDD pin, and the sleeping output leaks at most 0.19 nA at the four corners, most of it the simulator's shunts on the nodes of the extracted discharge resistor. The electrode discharges from 2.8 V to 10 mV in at most 303 us with at most 79.5 uA. The model's supply path is fitted to the closed-loop supply response, and the two model ripple rows hold again. The crossings of the operating ranges outside the four corners are recorded in doc/crossings.md.

The real-number model, model/vcom_buffer.sv, is fitted to the extracted buffer at each corner by the model bench and compared with it there. The datasheet, doc/datasheet.md, describes the design, the model and its parameters, and gives every figure with its corner, its source and the run that made it, with the plots.

The step of the settle bench on the extracted transistors and on the model fitted at tt (`make plot-settling`):

![settling](doc/settling.png)

## Layout

Each block is drawn by a short Magic Tcl script in layout/, from the kit's device generators, with its matched devices placed by hand. The NMOS and PMOS input pairs are common-centroid rows (A B B A and A B B A A B B A) between dummies. The current-subtraction mirrors of the adaptive bias, the reference mirror of the bias block and the summing mirrors are interdigitated unit fingers with dummies at the row ends. The gate resistors are one folded rppd array with a dummy strip at each end, and each replica diode sits beside its output device. Every block sits in its own substrate-tie ring, with its PMOS devices in one N-well ring, and keeps to Metal1 to Metal4. MON, which drives the pad, has a substrate-tie ring of its own, and its top side and a tie row under the output stage's N-well make the double ring between the output NMOS and PMOS. The discharge block, layout/vcom_discharge.tcl, is RDIS as 20 rppd strips of 4.3 um in series with the two switches beside them, in a closed substrate-tie ring of its own. The output block places it inside its outer ring, between MON's ring and the tie row under the N-well. Each port of a block is a Metal4 pad. layout/vcom_buffer.tcl stacks the five blocks with their right edges in line, next to the trunks, and joins their pads with Metal5 stubs to TopMetal1 trunks, which carry the buffer's pins. The mode, enable and discharge trunks (FAST, FAST_B, HOLD, HOLD_B, MODE, EN, DIS, DCHG) run beyond the VDD trunk, so that their edges do not couple into the bias trunks VBP and VBN.

## Views for integration

| View | File | Made by |
|---|---|---|
| LEF abstract | build/layout/vcom_buffer.lef | `make lef`, Magic from the drawn top cell (layout/vcom_buffer_lef.tcl) |
| xschem symbol | cells/vcom_buffer.sym | hand-written |
| real-number model | model/vcom_buffer.sv | hand-written, with a parameter file for each corner from the model bench |

The LEF abstract is 226.29 um by 254.82 um. Its pins lie on TopMetal1 in the subcircuit's order, with VDD as power, VSS as ground, VOUT as an analog output, VIN, VFB and IBIAS as analog inputs and MODE, EN and DIS as signal inputs, and every other shape is an obstruction. `signoff run signoff/vcom_layout.toml` checks it against the layout. The symbol's pins are in the order of the `.subckt` line, and an own test netlists a small schematic that instantiates it and compares the two.

## Using it

The project needs ngspice 45, Magic, Netgen, KLayout, xschem and Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, Tcl and `signoff`, the sign-off command of this project's environment. `signoff` judges every row of the specification at every corner. Only SIGNOFF PASS on its last line means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make main       # draws the layout, then runs the function bench at tt on its extraction and prints each hold's error and the closing discharge's time; about 40 s
make layout     # .mag and GDS of every block and of the buffer, under build/layout
make lef        # LEF abstract of the buffer, build/layout/vcom_buffer.lef
make test       # layout, netlist, own tests, the whole sign-off run, the pending list
make crossings  # the crossing corners of doc/crossings.md, outside CI
make datasheet  # the datasheet's figures that no row judges, at the four corners, into build/datasheet.log
make pole-budget # internal poles against the loop crossover at ss_3v0_m20c on the schematic, into build/pole_budget.txt
```

`make plots` remakes the datasheet's curves and needs gnuplot (Debian's gnuplot-nox). `make rules` runs our own measurement of LU.b, the wide-metal spacing and the guard rings of the MOS on VOUT on the drawn buffer. `make picture` remakes doc/layout.png with KLayout. CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, vcom_buffer.spice above them, and the buffer's xschem symbol |
| layout | one Magic Tcl script a block, the top script, and the placement and wiring steps they share |
| benches | ngspice decks named as the rows' benches, model/ for the model bench, datasheet/ for the datasheet's other figures, and plots/ for the datasheet curves |
| signoff | the configurations (every row, and the drawn buffer alone), the locked limits and the pending list |
| crossings | the configuration of the crossing corners, kept out of CI |
| datasheet | the configuration of the datasheet's benches, kept out of CI |
| model | the real-number model, the driver that the model bench runs it with, and its self-checking testbench |
| scripts | the netlist rules that tests/ holds every cell to, the measurement of LU.b, the wide-metal spacing and the VOUT guard rings, and the runner of the datasheet benches |
| tests | own tests, their inputs in cases/, and planted faults in faults/ |
| doc | datasheet, design review, design failures, crossings, the plots and the layout picture |
