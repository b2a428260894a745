# seiche-vcom

seiche-vcom is the VCOM buffer of a display power-management chip on IHP SG13G2. It holds the panel's common electrode (1 nF in series with 200 ohm) at the voltage on VIN. It is a rail-to-rail, class-AB, unity-gain buffer that runs from 3.0 to 3.6 V and from -20 to 85 C, on at most 8 uA in its low-power mode and 40 uA in its fast mode. Every device is a 3.3 V sg13_hv MOS, with rppd resistors and cap_cmim capacitors.

The input stage is a complementary pair with adaptive tail biasing by current subtraction. When one pair cuts off near a rail, its sense path hands the spare tail current to the other pair, so the transconductance stays nearly constant over the range. Two mirrored summing stages add both pairs' currents into the gate nodes GP and GN of a push-pull output. The gate resistors return to replica diodes of the output devices, and that translinear loop sets the quiescent current. The load is the dominant pole, so there is no Miller capacitor.

```
 IBIAS, MODE --> vcom_bias --VBP, VBN, FAST, FAST_B-----------------+
                     |                                              |
 VIN ------+--> vcom_adaptive_bias --NTAIL, PTAIL--+                |
           |                                       v                v
           +-----------------------------> vcom_input --N1,N2,P1,P2--> vcom_summing --GP,GN--> vcom_output --> VOUT
 VFB ------------------------------------------^
```

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, and ground |
| VIN | input | voltage to be buffered, 0 to VDD |
| VFB | input | inverting input, tied to VOUT at the pad |
| VOUT | output | drives the electrode through its 200 ohm, 0.15 V to VDD - 0.15 V |
| IBIAS | input | 0.5 uA reference current sourced from VDD into the pin |
| MODE | input | 0 for low-power (unit current Iu of 0.1 uA), 1 for fast (0.5 uA), static |

## Results

Figures from the full sign-off run (`signoff run signoff/vcom.toml`) on the schematic, with estimated wire loads and the kit's junction areas. No layout is drawn yet, so no figure is extracted. Each figure is the worst over the corners that its row names (tt, ss_3v0_85c, ss_3v0_m20c, ff_3v6_m20c), and over 20 fixed-seed mismatch samples at each corner for the dc rows.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| settle_lp | at most 100 us | 31.1 us | ss_3v0_85c | schematic |
| settle_fast | at most 25 us | 15.6 us | ss_3v0_85c | schematic |
| iq_lp | at most 8 uA | 7.23 uA | tt | schematic |
| iq_fast | at most 40 uA | 33.6 uA | tt | schematic |
| dc_error_lp | at most 20 mV | 7.38 mV | ss_3v0_85c, sample 6 | schematic |
| dc_error_fast | at most 20 mV | 8.22 mV | ff_3v6_m20c, sample 6 | schematic |
| psrr_lp | at least 40 dB | 61.8 dB | ss_3v0_85c | schematic |
| psrr_fast | at least 40 dB | 60.4 dB | ss_3v0_85c | schematic |
| pm_lp | at least 45 deg | 74.2 deg | ss_3v0_m20c, 100 pF | schematic |
| pm_fast | at least 45 deg | 85.5 deg | ss_3v0_m20c, 100 pF | schematic |
| function_tt | at most 20 mV | 3.33 mV | tt | schematic |
| function | at most 20 mV | 3.55 mV | ff_3v6_m20c | schematic |
| model_lp | at most 15% | not measured | | the model is not written yet |
| model_fast | at most 15% | not measured | | the model is not written yet |
| thd (stretch) | at most 1% | 0.314% | tt | schematic |

Every row is held on the schematic until the layout is extracted. What is still open stands in signoff/pending, which CI prints.

The tail currents against VIN show the adaptive biasing at work. Each tail carries about 0.6 uA in the middle of the range and about 1.2 uA once the other pair has cut off. The output devices' quiescent current rises by about 11% from VIN of 0.2 V to VDD - 0.2 V in both modes. Both plots come from `make plots` (ngspice at tt on the schematic, then gnuplot).

![tail currents](doc/adaptive_tails.png)

![output quiescent current](doc/output_quiescent.png)

## Using it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Tcl and `signoff`, the sign-off command of this project's environment. `signoff` judges every row of the specification at every corner. Only SIGNOFF PASS on its last line means signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make main    # function bench at tt, printing each hold's error
make test    # own tests, the whole sign-off run, the pending list
```

`make plots` remakes the two PNG curves and needs gnuplot (Debian's gnuplot-nox). CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, and vcom_buffer.spice above them |
| benches | ngspice decks named as the rows' benches, and plots/ for the datasheet curves |
| signoff | the configuration, the locked limits and the pending list |
| scripts | the netlist rules that tests/ holds every cell to |
| tests | own tests, their inputs in cases/, and planted faults in faults/ |
| doc | design review, design failures and the plots |
