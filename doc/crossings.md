# Crossings of the operating ranges

The four sign-off corners pair slow transistors with low supply and fast transistors with high supply and
cold. The crossings below pair them the other way, and pair the passives against the transistors, so that a
block that only works with matched extremes shows up. Fast transistors at 3.6 V and 85 C is the worst case
for the leakage of the sleeping output. They run outside CI with `make crossings`, which is
`signoff run crossings/vcom_crossings.toml`. That configuration holds the same benches and the
specification's limits, the sleep mode's own rows, the margin rows at 55 deg and the overshoot of the step bench. Quiescent current is only recorded there, because
the specification bounds it at the typical corner alone.

| Crossing | Process | Supply | Temperature | rppd and MIM |
|---|---|---|---|---|
| ff_3v0_85c | ff | 3.0 V | 85 C | typical |
| ff_3v6_m20c_wcs | ff | 3.6 V | -20 C | wcs |
| ss_3v0_m20c_bcs | ss | 3.0 V | -20 C | bcs |
| tt_3v0_wcs | tt | 3.0 V | 27 C | wcs |
| ff_3v6_85c | ff | 3.6 V | 85 C | typical |

## Results on the extracted layout

Run: `make crossings`, on the netlist that Magic extracts from the drawn buffer with the gate-node mirrors of the summing stage at the area of its other mirrors, the shorter fold diodes and the NMOS bias master as two units in series. Its last line was SIGNOFF PASS, so every row was met at every crossing. Stability is the worst over VIN of 0.2 V, VDD/2 and VDD - 0.2 V and over loads of 100 pF and 1 nF, and dc error is the worst of 20 fixed-seed mismatch samples at the first four crossings (the fifth runs no dc samples). The margin rows may fall to 55 deg at a crossing, where the sign-off corners hold 60 deg. The overshoot of the step bench (10 mV and 100 mV up and down at 1.65 V, 100 pF and 1 nF with 200 ohm) is recorded beside them.

| Row | Limit | ff_3v0_85c | ff_3v6_m20c_wcs | ss_3v0_m20c_bcs | tt_3v0_wcs | ff_3v6_85c |
|---|---|---|---|---|---|---|
| settle_lp (us) | at most 100 | 37.0 | 23.9 | 32.1 | 26.6 | 49.5 |
| settle_fast (us) | at most 25 | 10.8 | 6.92 | 10.1 | 8.44 | 11.3 |
| iq_lp (uA), recorded | 8 at tt only | 6.56 | 7.01 | 6.69 | 6.62 | 6.72 |
| iq_fast (uA), recorded | 40 at tt only | 30.8 | 32.6 | 31.0 | 30.9 | 31.5 |
| dc_error_lp (mV) | at most 20 | 8.76 | 7.98 | 8.24 | 8.09 | not run |
| dc_error_fast (mV) | at most 20 | 7.93 | 7.36 | 7.53 | 7.30 | not run |
| psrr_lp (dB) | at least 40 | 60.5 | 62.8 | 61.9 | 62.4 | 58.8 |
| psrr_fast (dB) | at least 40 | 62.4 | 64.2 | 62.8 | 63.6 | 60.6 |
| pm_lp (deg) | at least 45, own 55 | 78.2 | 69.3 | 75.6 | 74.6 | 77.5 |
| pm_fast (deg) | at least 45, own 55 | 79.5 | 74.7 | 79.9 | 77.2 | 79.1 |
| overshoot_lp (%), recorded | 10 at the sign-off corners | 0 | 8.75 | 1.24 | 2.76 | 0 |
| overshoot_fast (%), recorded | 10 at the sign-off corners | 0.20 | 2.05 | 0.84 | 1.17 | 0.29 |
| function (mV) | at most 20 | 3.15 | 2.64 | 2.60 | 2.58 | 3.61 |
| wake_lp (us) | at most 100 | 39.7 | 35.9 | 37.0 | 31.4 | 61.7 |
| wake_fast (us) | at most 25 | 10.4 | 9.54 | 10.0 | 8.72 | 14.1 |
| sleep_current (nA) | at most 100 | 4.05 | 2.93 | 2.45 | 2.64 | 4.84 |
| sleep_leakage (nA) | at most 1 | 0.799 | 0.045 | 0.024 | 0.022 | 0.987 |
| hold (mV) | at most 10 | 1.56 | 0.89 | 1.32 | 1.38 | 1.15 |

The lowest phase margin, 69.3 deg in low-power mode at 100 pF, is at ff_3v6_m20c_wcs, the case of the design review's R2 (fast cold transistors with high gate resistance), where the sleep work had left 48.6 deg in fast mode. The same crossing gives the largest overshoot, 8.75% on the 100 mV step into 100 pF in low-power mode. Every overshoot at 1 nF is 0.

The output leakage at ff_3v6_85c, 0.987 nA, sits just under its 1 nA row, so the electrode holds within 10 mV for about 10 ms there. MOP leaks most, with its gate clamped to VDD and 3.4 V across it. The schematic, whose junction areas come from the device widths, gave 1.51 nA at that crossing, so the figure depends on the drawn drain areas. A longer MOP would not help much, because at 85 C the drain junction carries most of it (1.56 nA at 0.5 um and 1.08 nA at 0.8 um in a run of MOP alone).
