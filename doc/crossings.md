# Crossings of the operating ranges

The four sign-off corners pair slow transistors with low supply and fast transistors with high supply and
cold. The crossings below pair them the other way, and pair the passives against the transistors, so that a
block that only works with matched extremes shows up. Fast transistors at 3.6 V and 85 C is the worst case
for the leakage of the sleeping output. They run outside CI with `make crossings`, which is
`signoff run crossings/vcom_crossings.toml`. That configuration holds the same benches and the
specification's limits, the sleep mode's and the discharge's own rows, the margin rows at 55 deg and the overshoot of the step bench. Quiescent current is only recorded there, because
the specification bounds it at the typical corner alone.

| Crossing | Process | Supply | Temperature | rppd and MIM |
|---|---|---|---|---|
| ff_3v0_85c | ff | 3.0 V | 85 C | typical |
| ff_3v6_m20c_wcs | ff | 3.6 V | -20 C | wcs |
| ss_3v0_m20c_bcs | ss | 3.0 V | -20 C | bcs |
| tt_3v0_wcs | tt | 3.0 V | 27 C | wcs |
| ff_3v6_85c | ff | 3.6 V | 85 C | typical |

## Results on the extracted layout

Run: `make crossings`, on the netlist that Magic extracts from the drawn buffer with the discharge block inside the output block and the keepers on EN and DIS. Its last line was SIGNOFF PASS, so every row was met at every crossing. Stability is the worst over VIN of 0.2 V, VDD/2 and VDD - 0.2 V and over loads of 100 pF and 1 nF, and dc error is the worst of 20 fixed-seed mismatch samples at the first four crossings (the fifth runs no dc samples). The added devices take mismatch draws of their own, so these samples are not the ones of the earlier runs. The margin rows may fall to 55 deg at a crossing, where the sign-off corners hold 60 deg. The overshoot of the step bench (10 mV and 100 mV up and down at 1.65 V, 100 pF and 1 nF with 200 ohm) is recorded beside them.

| Row | Limit | ff_3v0_85c | ff_3v6_m20c_wcs | ss_3v0_m20c_bcs | tt_3v0_wcs | ff_3v6_85c |
|---|---|---|---|---|---|---|
| settle_lp (us) | at most 100 | 37.0 | 23.9 | 32.1 | 26.6 | 49.5 |
| settle_fast (us) | at most 25 | 10.8 | 6.92 | 10.1 | 8.45 | 11.3 |
| iq_lp (uA), recorded | 8 at tt only | 6.56 | 7.01 | 6.69 | 6.62 | 6.72 |
| iq_fast (uA), recorded | 40 at tt only | 30.8 | 32.6 | 31.0 | 30.9 | 31.5 |
| dc_error_lp (mV) | at most 20 | 13.6 | 13.3 | 13.2 | 13.1 | not run |
| dc_error_fast (mV) | at most 20 | 12.5 | 12.3 | 12.2 | 12.0 | not run |
| psrr_lp (dB) | at least 40 | 60.5 | 62.8 | 61.9 | 62.4 | 58.8 |
| psrr_fast (dB) | at least 40 | 62.4 | 64.2 | 62.8 | 63.6 | 60.6 |
| pm_lp (deg) | at least 45, own 55 | 78.1 | 69.2 | 75.5 | 74.5 | 77.4 |
| pm_fast (deg) | at least 45, own 55 | 79.4 | 74.6 | 79.8 | 77.1 | 79.0 |
| overshoot_lp (%), recorded | 10 at the sign-off corners | 0 | 8.83 | 1.29 | 2.91 | 0 |
| overshoot_fast (%), recorded | 10 at the sign-off corners | 0.20 | 2.08 | 0.85 | 1.18 | 0.31 |
| function (mV) | at most 20 | 3.15 | 2.64 | 2.60 | 2.58 | 3.61 |
| wake_lp (us) | at most 100 | 39.7 | 35.9 | 37.0 | 31.4 | 61.8 |
| wake_fast (us) | at most 25 | 10.4 | 9.56 | 10.1 | 8.75 | 14.2 |
| sleep_current (nA) | at most 100 | 4.13 | 3.00 | 2.50 | 2.69 | 4.95 |
| sleep_leakage (nA) | at most 1 | 0.783 | 0.193 | 0.192 | 0.190 | 0.972 |
| hold (mV) | at most 10 | 1.56 | 0.89 | 1.32 | 1.38 | 1.15 |
| discharge_time (us) | at most 500 | 276 | 293 | 246 | 297 | 275 |
| discharge_peak (uA) | at most 100 | 58.2 | 66.3 | 65.2 | 54.0 | 70.7 |

The lowest phase margin, 69.2 deg in low-power mode at 100 pF, is at ff_3v6_m20c_wcs, the case of the design review's R2 (fast cold transistors with high gate resistance), where the sleep work had left 48.6 deg in fast mode. The same crossing gives the largest overshoot, 8.83% on the 100 mV step into 100 pF in low-power mode. Every overshoot at 1 nF is 0.

The output leakage at ff_3v6_85c, 0.972 nA at 0.2 V, sits just under its 1 nA row, so the electrode holds within 10 mV for about 10 ms there. MOP leaks most, with its gate clamped to VDD and 3.4 V across it. The schematic, whose junction areas come from the device widths, gave 1.51 nA at that crossing, so the figure depends on the drawn drain areas. A longer MOP would not help much, because at 85 C the drain junction carries most of it (1.56 nA at 0.5 um and 1.08 nA at 0.8 um in a run of MOP alone).

The discharge switch changes little there. Its two devices in series sink a few pA, and the simulator's shunts on the nodes of the extracted resistor strips sink some 13 pA at 0.2 V, both against MOP, so the figure fell from 0.987 nA before the block was drawn. The discharge takes longest at tt_3v0_wcs and ff_3v6_m20c_wcs, where the resistors are high, 297 and 293 us against 500 us. Its largest current among the crossings, 70.7 uA from 3.45 V at ff_3v6_85c, stays below the 79.5 uA of the sign-off corner ff_3v6_m20c, where the resistors are low.

The quiescent-current rows are stretch rows here, so the run passes without them. In `make crossings` the iq bench printed no figure at three crossings, because its check of the open MODE pin refused a reading of a few nV below VSS. With that check mended, `signoff sim crossings/vcom_crossings.toml iq --samples 0` at the five crossings gave the figures in the table.
