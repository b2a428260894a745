## Internal poles at 100 pF

The load is the loop's dominant pole, so every other node on the signal path must keep its pole well above the crossover. We hold each of them at three times the crossover or more at rest, in both modes, at ss_3v0_m20c with 100 pF and 200 ohm, which is the corner and load with the highest crossover. The nodes are the gate nodes GP and GN, the replica nodes XP and XN that their resistors return to, the diode nodes of the summing stage (N1, N2, P1, P2 and the folds FP and FN), the sources of the cascodes (fpc, fnc, gpc, gpd, gna, gnb) and the sources of the two input pairs (ns, ps).

The poles are taken at rest at the three inputs of the stability bench (0.2 V, VDD/2 = 1.5 V and VDD - 0.2 V = 2.8 V), and at the peak output current of a 100 mV step at 1.65 V into 100 pF. A large step matters on its own because the class-AB output current, and the crossover with it, rises steeply with the error. The step up (1.65 V to 1.75 V) peaks at 50.8 uA in low-power mode and 94.4 uA in fast mode, and the step down at -47.0 uA and -87.2 uA.

All figures come from the schematic at ss_3v0_m20c, from the plot deck benches/plots/pole_budget.sp with the plot decks' corner header. The loop is broken between VOUT and VFB as in the stability bench, and the crossover and margin are read from the broken loop. Each node's pole is the -3 dB point of its impedance, measured with a 1 A ac test current into the node while the loop is broken, so it holds every capacitance on the node, Miller included. The step runs with the loop closed. For the peak, the operating point is held by a dc load current on VOUT equal to the step's peak current, at the input voltage of that instant. The held error is larger than at the instant (58 mV against 47 mV up, low-power), so the input pairs' transconductance, and with it the crossover, is somewhat lower in the held point than at the instant.

Each cell gives the pole and, in parentheses, its ratio to the crossover of the same point. A node is marked off when its test current reaches VOUT with less than a thirtieth of the gain it has at VDD/2, where every device conducts. That is the NMOS pair's side at 0.2 V, the PMOS pair's side at 2.8 V, and the gate, replica and cascode nodes of the output device that is off at the step's peak (MON on the way up, MOP on the way down). In this run every node that is off keeps less than 0.8% of its gain at VDD/2, and every node that is on keeps 17% or more. The gain is taken relative to VDD/2 because the pair sources reach VOUT only through the pairs' imbalance, with a gain below one even while they conduct. A -3 dB point above the 1 GHz sweep would be shown as "above 1 GHz" rather than as a number. For the cascode and pair sources only the lowest node that is on is given.

Low-power mode:

| Node | 0.2 V | 1.5 V | 2.8 V | Step up, peak | Step down, peak |
|---|---|---|---|---|---|
| Crossover (margin) | 0.533 MHz (81.9 deg) | 0.671 MHz (78.5 deg) | 0.709 MHz (80.2 deg) | 1.41 MHz (56.3 deg) | 1.29 MHz (62.5 deg) |
| GP | 3.15 MHz (5.91) | 3.15 MHz (4.70) | 3.16 MHz (4.46) | 2.58 MHz (1.82) | off |
| GN | 3.89 MHz (7.29) | 3.91 MHz (5.83) | 3.96 MHz (5.58) | off | 3.17 MHz (2.47) |
| XP | 16.0 MHz (30) | 18.0 MHz (27) | 19.8 MHz (28) | 57.6 MHz (41) | off |
| XN | 22.5 MHz (42) | 20.9 MHz (31) | 19.3 MHz (27) | off | 60.5 MHz (47) |
| N1 | off | 12.6 MHz (19) | 20.0 MHz (28) | 17.9 MHz (13) | 4.33 MHz (3.37) |
| N2 | off | 9.27 MHz (14) | 14.1 MHz (20) | 3.31 MHz (2.34) | 12.9 MHz (10) |
| P1 | 16.1 MHz (30) | 11.0 MHz (16) | off | 5.14 MHz (3.64) | 15.0 MHz (12) |
| P2 | 11.5 MHz (22) | 8.19 MHz (12) | off | 11.0 MHz (7.78) | 3.87 MHz (3.01) |
| FP | 41.3 MHz (77) | 27.7 MHz (41) | off | 12.0 MHz (8.47) | 37.7 MHz (29) |
| FN | off | 28.9 MHz (43) | 44.7 MHz (63) | 40.4 MHz (29) | 10.3 MHz (8.05) |
| Cascode sources, lowest | 217 MHz (407), gnb | 128 MHz (190), gna | 193 MHz (273), gna | 111 MHz (78), fpc | 47.7 MHz (37), fnc |
| Pair sources, lowest | 79.5 MHz (149), ps | 55.6 MHz (83), ps | 143 MHz (201), ns | 54.5 MHz (39), ps | 54.9 MHz (43), ps |

Fast mode:

| Node | 0.2 V | 1.5 V | 2.8 V | Step up, peak | Step down, peak |
|---|---|---|---|---|---|
| Crossover (margin) | 2.08 MHz (88.4 deg) | 3.01 MHz (84.8 deg) | 2.77 MHz (88.8 deg) | 5.60 MHz (72.3 deg) | 4.64 MHz (80.0 deg) |
| GP | 9.84 MHz (4.74) | 9.73 MHz (3.23) | 9.64 MHz (3.48) | 8.41 MHz (1.50) | off |
| GN | 11.9 MHz (5.73) | 12.1 MHz (4.03) | 12.3 MHz (4.45) | off | 10.9 MHz (2.34) |
| XP | 57.3 MHz (28) | 60.3 MHz (20) | 62.6 MHz (23) | 106 MHz (19) | off |
| XN | 56.7 MHz (27) | 55.2 MHz (18) | 53.3 MHz (19) | off | 99.5 MHz (21) |
| N1 | off | 33.0 MHz (11) | 49.4 MHz (18) | 40.9 MHz (7.31) | 21.8 MHz (4.70) |
| N2 | off | 24.0 MHz (7.98) | 35.0 MHz (13) | 16.7 MHz (2.98) | 30.2 MHz (6.49) |
| P1 | 40.3 MHz (19) | 27.7 MHz (9.21) | off | 20.4 MHz (3.64) | 34.1 MHz (7.35) |
| P2 | 29.0 MHz (14) | 20.5 MHz (6.81) | off | 24.7 MHz (4.40) | 14.6 MHz (3.15) |
| FP | 102 MHz (49) | 71.2 MHz (24) | off | 52.7 MHz (9.40) | 86.9 MHz (19) |
| FN | off | 70.1 MHz (23) | 102 MHz (37) | 85.9 MHz (15) | 48.0 MHz (10) |
| Cascode sources, lowest | 530 MHz (255), gnb | 327 MHz (109), gna | 481 MHz (174), gna | 410 MHz (73), fnc | 218 MHz (47), fnc |
| Pair sources, lowest | 174 MHz (84), ps | 132 MHz (44), ps | 352 MHz (127), ns | 131 MHz (23), ps | 133 MHz (29), ps |

At rest every pole is at least three times the crossover. The closest is the gate node GP, at 3.23 times in fast mode at 1.5 V and 4.46 times in low-power mode at 2.8 V. Its pole is the node's resistance (the gate resistor plus the replica diode's 1/gm, 109 kohm fast and 358 kohm low-power) times the node's capacitance, about 150 fF in fast mode and 141 fF in low-power mode. GN has nearly the same resistance but less capacitance (125 fF and 116 fF), so it sits higher.

At the step's peak the crossover roughly doubles, because the conducting output device carries many times its quiescent current. The gate node of the conducting device then falls below three times the crossover (GP up at 1.82 times low-power and 1.50 times fast, GN down at 2.47 and 2.34 times). GP's resistance changes little on the way up (319 kohm low-power), but its capacitance grows from 141 fF to 194 fF at MOP's higher current. The only other node below three times is N2 on the way up (2.34 times low-power and 2.98 times fast). The step's error steers the NMOS pair's current to N1, so the N2 diode is starved and its resistance rises from 182 kohm to 599 kohm in low-power mode. P2 on the way down sits just above, at 3.01 times low-power. The folds FP and FN, which were below three times the crossover at the peak before their diodes and gate-node copies were halved, now stay above eight times. The held peak keeps 56.3 deg of margin in low-power mode.

The table comes from `make pole-budget`, which runs the deck in build/plots/ss_3v0_m20c and writes build/pole_budget.txt with the table script scripts/pole_budget.tcl. The deck runs for about 100 s on one core.

The extracted buffer adds the wiring capacitance, and its margins are some 7 to 9 deg lower than the schematic's at ss_3v0_m20c and 100 pF. The worst margin over the three inputs, from `signoff sim signoff/vcom.toml stability --corner CORNER --at cload=100p -j 1 --out build/sim/stab_CORNER`, lies at VDD/2 in both modes at every corner:

| Corner, load | Low-power | Fast |
|---|---|---|
| tt, 100 pF | 75.7 deg | 78.7 deg |
| ss_3v0_85c, 100 pF | 77.6 deg | 78.5 deg |
| ss_3v0_m20c, 100 pF | 71.8 deg | 76.2 deg |
| ff_3v6_m20c, 100 pF | 73.5 deg | 79.0 deg |

The budget at the peak is not met for GP, GN and N2. We kept it that way because the lever that would close it costs more than it buys. The fast-mode gate resistance back at a fifth of RG lifts GP at the peak of the fast step to 3.8 times the crossover, but on the schematic it also slows settle_fast at ss_3v0_85c from 11.8 to 19.0 us and wake_fast at ff_3v6_m20c from 12.9 to 20.6 us, against 25 us, because the slew current in fast mode scales with that resistance. A lower low-power gate resistance slows the low-power slew in the same way. The peak lasts only while the error is large, and the step bench measures what it does: the 100 mV step into 100 pF overshoots at most 6.3% in low-power mode and 1.9% in fast mode at ss_3v0_m20c on the extracted buffer (own rows overshoot_lp and overshoot_fast, at most 10%).
