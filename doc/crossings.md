# Crossings of the operating ranges

The four sign-off corners pair slow transistors with low supply and fast transistors with high supply and
cold. The crossings below pair them the other way, and pair the passives against the transistors, so that a
block that only works with matched extremes shows up. Fast transistors at 3.6 V and 85 C is the worst case
for the leakage of the sleeping output. They run outside CI with `make crossings`, which is
`signoff run crossings/vcom_crossings.toml`. That configuration holds the same benches and the
specification's limits, and the sleep mode's own rows. Quiescent current is only recorded there, because
the specification bounds it at the typical corner alone.

| Crossing | Process | Supply | Temperature | rppd and MIM |
|---|---|---|---|---|
| ff_3v0_85c | ff | 3.0 V | 85 C | typical |
| ff_3v6_m20c_wcs | ff | 3.6 V | -20 C | wcs |
| ss_3v0_m20c_bcs | ss | 3.0 V | -20 C | bcs |
| tt_3v0_wcs | tt | 3.0 V | 27 C | wcs |
| ff_3v6_85c | ff | 3.6 V | 85 C | typical |

## Results on the extracted layout

Run: `make crossings`, on the netlist that Magic extracts from the drawn buffer with the sleep mode, the
enlarged bias chain and summing mirrors, and the guard rings. Its last line was SIGNOFF PASS, so every row
was met at every crossing. Stability is the worst over VIN of 0.2 V, VDD/2 and VDD - 0.2 V and over loads
of 100 pF and 1 nF, and dc error is the worst of 20 fixed-seed mismatch samples at the first four crossings
(the fifth runs no dc samples).

| Row | Limit | ff_3v0_85c | ff_3v6_m20c_wcs | ss_3v0_m20c_bcs | tt_3v0_wcs | ff_3v6_85c |
|---|---|---|---|---|---|---|
| settle_lp (us) | at most 100 | 46.3 | 29.8 | 40.9 | 34.0 | 62.1 |
| settle_fast (us) | at most 25 | 11.9 | 7.61 | 11.0 | 9.31 | 12.6 |
| iq_lp (uA), recorded | 8 at tt only | 6.03 | 6.37 | 6.16 | 6.08 | 6.16 |
| iq_fast (uA), recorded | 40 at tt only | 29.1 | 30.8 | 29.6 | 29.3 | 29.8 |
| dc_error_lp (mV) | at most 20 | 10.1 | 9.04 | 9.04 | 9.07 | not run |
| dc_error_fast (mV) | at most 20 | 9.28 | 8.74 | 8.71 | 8.62 | not run |
| psrr_lp (dB) | at least 40 | 59.3 | 61.7 | 61.5 | 61.3 | 57.5 |
| psrr_fast (dB) | at least 40 | 62.4 | 64.1 | 62.9 | 63.7 | 60.2 |
| pm_lp (deg) | at least 45 | 67.1 | 53.1 | 61.6 | 61.3 | 65.8 |
| pm_fast (deg) | at least 45 | 59.0 | 48.6 | 56.6 | 54.1 | 58.1 |
| function (mV) | at most 20 | 3.97 | 2.96 | 3.08 | 3.12 | 4.39 |
| wake_lp (us) | at most 100 | 43.3 | 42.8 | 39.7 | 33.8 | 75.2 |
| wake_fast (us) | at most 25 | 10.6 | 10.2 | 10.2 | 8.87 | 15.3 |
| sleep_current (nA) | at most 100 | 4.27 | 3.07 | 2.60 | 2.82 | 5.05 |
| sleep_leakage (nA) | at most 1 | 0.799 | 0.045 | 0.025 | 0.022 | 0.987 |
| hold (mV) | at most 10 | 4.94 | 1.48 | 2.26 | 2.39 | 4.42 |

The lowest phase margin, 48.6 deg in fast mode at 100 pF, is at ff_3v6_m20c_wcs, the case of the design
review's R2 (fast cold transistors with high gate resistance). It keeps 3.6 deg over the limit. The
summing mirrors at four times their area and the fast-mode gate resistance at three tenths of RG both
took margin there, and the gate resistance bought the wake-up time in return (wake_fast at ff_3v6_m20c
fell from 20.5 us to 12.8 us on the schematic).

The output leakage at ff_3v6_85c, 0.987 nA, sits just under its 1 nA row, so the electrode holds within
10 mV for about 10 ms there. MOP leaks most, with its gate clamped to VDD and 3.4 V across it. The
schematic, whose junction areas come from the device widths, gave 1.51 nA at that crossing, so the figure
depends on the drawn drain areas. A longer MOP would not help much, because at 85 C the drain junction
carries most of it (1.56 nA at 0.5 um and 1.08 nA at 0.8 um in a run of MOP alone).
