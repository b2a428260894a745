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
