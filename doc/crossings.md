# Crossings of the operating ranges

The four sign-off corners pair slow transistors with low supply and fast transistors with high supply and
cold. The crossings below pair them the other way, and pair the passives against the transistors, so that a
block that only works with matched extremes shows up. They run outside CI with `make crossings`, which is
`signoff run crossings/vcom_crossings.toml`. That configuration holds the same benches and the
specification's limits. Quiescent current is only recorded there, because the specification bounds it at
the typical corner alone.

| Crossing | Process | Supply | Temperature | rppd and MIM |
|---|---|---|---|---|
| ff_3v0_85c | ff | 3.0 V | 85 C | typical |
| ff_3v6_m20c_wcs | ff | 3.6 V | -20 C | wcs |
| ss_3v0_m20c_bcs | ss | 3.0 V | -20 C | bcs |
| tt_3v0_wcs | tt | 3.0 V | 27 C | wcs |

## Results on the extracted layout

Run: `make crossings`, on the netlist that Magic extracts from the drawn buffer. Every row was met at
every crossing. Stability is the worst over VIN of 0.2 V, VDD/2 and VDD - 0.2 V and over loads of 100 pF
and 1 nF; dc error is the worst of 20 fixed-seed mismatch samples.

| Row | Limit | ff_3v0_85c | ff_3v6_m20c_wcs | ss_3v0_m20c_bcs | tt_3v0_wcs |
|---|---|---|---|---|---|
| settle_lp (us) | at most 100 | 30.2 | 18.2 | 26.6 | 21.8 |
| settle_fast (us) | at most 25 | 15.5 | 10.4 | 14.8 | 12.5 |
| iq_lp (uA), recorded | 8 at tt only | 7.10 | 7.77 | 7.14 | 7.11 |
| iq_fast (uA), recorded | 40 at tt only | 32.5 | 35.0 | 32.4 | 32.5 |
| dc_error_lp (mV) | at most 20 | 7.26 | 7.10 | 6.89 | 6.96 |
| dc_error_fast (mV) | at most 20 | 7.39 | 7.44 | 7.11 | 7.06 |
| psrr_lp (dB) | at least 40 | 61.6 | 64.2 | 62.1 | 62.6 |
| psrr_fast (dB) | at least 40 | 60.2 | 62.6 | 60.5 | 61.1 |
| pm_lp (deg) | at least 45 | 75.2 | 63.7 | 72.0 | 70.9 |
| pm_fast (deg) | at least 45 | 80.9 | 78.0 | 81.5 | 79.6 |
| function (mV) | at most 20 | 3.30 | 3.09 | 3.06 | 2.85 |

The lowest phase margin, 63.7 deg in low-power mode at 100 pF, is at ff_3v6_m20c_wcs. That is the case
of the design review's R2 (fast cold transistors with high gate resistance), and it keeps more than 18 deg
over the limit. Fast transistors at 3.6 V also give the highest supply current, 7.77 uA in low-power mode.

## Results on the schematic

The same run on the schematic netlist, before the layout was drawn, with the same definitions.

| Row | Limit | ff_3v0_85c | ff_3v6_m20c_wcs | ss_3v0_m20c_bcs | tt_3v0_wcs |
|---|---|---|---|---|---|
| settle_lp (us) | at most 100 | 31.6 | 18.9 | 28.0 | 22.9 |
| settle_fast (us) | at most 25 | 15.6 | 10.2 | 14.8 | 12.5 |
| iq_lp (uA), recorded | 8 at tt only | 7.04 | 7.71 | 7.08 | 7.06 |
| iq_fast (uA), recorded | 40 at tt only | 32.8 | 35.5 | 32.9 | 32.9 |
| dc_error_lp (mV) | at most 20 | 8.29 | 7.36 | 7.28 | 7.52 |
| dc_error_fast (mV) | at most 20 | 8.04 | 7.69 | 7.57 | 7.43 |
| psrr_lp (dB) | at least 40 | 61.7 | 64.1 | 62.1 | 62.7 |
| psrr_fast (dB) | at least 40 | 60.2 | 62.6 | 60.6 | 61.2 |
| pm_lp (deg) | at least 45 | 79.9 | 70.7 | 77.8 | 76.6 |
| pm_fast (deg) | at least 45 | 85.9 | 84.8 | 87.3 | 85.4 |
| function (mV) | at most 20 | 3.33 | 3.08 | 3.03 | 2.85 |
