## Internal poles at 100 pF

The load is the loop's dominant pole, so every other node on the signal path must keep its pole well above the crossover. We hold each of them at three times the crossover or more, in both modes, at ss_3v0_m20c with 100 pF and 200 ohm, which is the corner and load with the highest crossover. The nodes are the gate nodes GP and GN, the replica nodes XP and XN that their resistors return to, the diode nodes of the summing stage (N1, N2, P1, P2 and the folds FP and FN), the sources of the cascodes (fpc, fnc, gpc, gpd, gna, gnb) and the sources of the two input pairs.

The poles are taken at rest at the three inputs of the stability bench (0.2 V, VDD/2 = 1.5 V and VDD - 0.2 V = 2.8 V), and at the peak output current of a 100 mV step at 1.65 V into 100 pF. A large step matters on its own because the class-AB output current, and the crossover with it, rises by decades with the error. The step up (1.65 V to 1.75 V) peaks at 43.6 uA in low-power mode and 97.0 uA in fast mode, and the step down at -40.8 uA and -88.4 uA, against 1.8 uA and 9.2 uA at rest.

All figures come from the schematic at ss_3v0_m20c, with the plot decks' corner header, in one plain ngspice deck. The loop is broken between VOUT and VFB as in the stability bench, and the crossover and margin are read from the broken loop. Each node's pole is the -3 dB point of its impedance, measured with a small ac test current into the node while the loop is broken, so it holds every capacitance on the node, Miller included. The step runs with the loop closed. For the peak, the operating point is held by a dc load current on VOUT equal to the step's peak current, at the input voltage of that instant. The conducting gate node then sits within 0.3 mV of its voltage at the instant. The held error is larger than at the instant (60 mV against 48 mV up, low-power), so the input pairs' transconductance, and with it the crossover, is somewhat lower in the held point than at the instant.

Each cell gives the pole and, in parentheses, its ratio to the crossover of the same point. A node is marked off where its devices carry no current: the NMOS pair's side at 0.2 V, the PMOS pair's side at 2.8 V, and the gate and replica nodes of the output device that is off at the step's peak (MON on the way up, MOP on the way down).

Low-power mode:

| Node | 0.2 V | 1.5 V | 2.8 V | Step up, peak | Step down, peak |
|---|---|---|---|---|---|
| Crossover (margin) | 0.431 MHz (82.0 deg) | 0.586 MHz (77.3 deg) | 0.673 MHz (78.7 deg) | 1.12 MHz (55.5 deg) | 1.06 MHz (61.2 deg) |
| GP | 2.99 MHz (6.95) | 3.01 MHz (5.13) | 3.05 MHz (4.53) | 2.56 MHz (2.29) | off |
| GN | 3.89 MHz (9.02) | 3.87 MHz (6.60) | 3.88 MHz (5.77) | off | 3.17 MHz (3.00) |
| XP | 10.5 MHz (24) | 12.0 MHz (20) | 13.6 MHz (20) | 50.9 MHz (45) | off |
| XN | 21.6 MHz (50) | 19.8 MHz (34) | 18.0 MHz (27) | off | 58.1 MHz (55) |
| N1 | off | 12.7 MHz (22) | 20.1 MHz (30) | 18.0 MHz (16) | 4.31 MHz (4.08) |
| N2 | off | 9.18 MHz (16) | 14.1 MHz (21) | 3.10 MHz (2.77) | 12.7 MHz (12) |
| P1 | 14.4 MHz (33) | 9.79 MHz (17) | off | 4.30 MHz (3.85) | 13.6 MHz (13) |
| P2 | 10.5 MHz (24) | 7.43 MHz (13) | off | 10.0 MHz (8.94) | 3.40 MHz (3.21) |
| FP | 10.2 MHz (24) | 6.88 MHz (12) | off | 2.84 MHz (2.54) | 9.17 MHz (8.66) |
| FN | off | 6.53 MHz (11) | 10.0 MHz (15) | 8.95 MHz (8.01) | 2.62 MHz (2.48) |
| Cascode sources, lowest | 176 MHz (407) | 118 MHz (201) | 192 MHz (285) | 44.8 MHz (40) | 47.5 MHz (45) |
| Pair sources, lowest | 72.2 MHz (168) | 49.5 MHz (84) | 143 MHz (212) | 48.3 MHz (43) | 48.7 MHz (46) |

Fast mode:

| Node | 0.2 V | 1.5 V | 2.8 V | Step up, peak | Step down, peak |
|---|---|---|---|---|---|
| Crossover (margin) | 1.90 MHz (86.5 deg) | 2.81 MHz (81.0 deg) | 2.71 MHz (86.0 deg) | 5.15 MHz (66.1 deg) | 4.23 MHz (73.8 deg) |
| GP | 9.64 MHz (5.07) | 9.55 MHz (3.40) | 9.52 MHz (3.51) | 8.29 MHz (1.61) | off |
| GN | 11.9 MHz (6.25) | 12.0 MHz (4.26) | 12.1 MHz (4.46) | off | 10.8 MHz (2.55) |
| XP | 51.2 MHz (27) | 54.2 MHz (19) | 56.7 MHz (21) | 103 MHz (20) | off |
| XN | 56.1 MHz (30) | 53.9 MHz (19) | 51.6 MHz (19) | off | 99.6 MHz (24) |
| N1 | off | 33.1 MHz (12) | 49.5 MHz (18) | 41.4 MHz (8.04) | 21.3 MHz (5.04) |
| N2 | off | 23.9 MHz (8.52) | 35.0 MHz (13) | 16.1 MHz (3.12) | 30.4 MHz (7.18) |
| P1 | 38.3 MHz (20) | 26.3 MHz (9.37) | off | 18.7 MHz (3.64) | 32.8 MHz (7.76) |
| P2 | 27.7 MHz (15) | 19.6 MHz (6.97) | off | 23.9 MHz (4.63) | 13.6 MHz (3.22) |
| FP | 26.3 MHz (14) | 18.5 MHz (6.57) | off | 13.3 MHz (2.59) | 22.7 MHz (5.37) |
| FN | off | 16.2 MHz (5.76) | 24.5 MHz (9.05) | 20.4 MHz (3.96) | 10.5 MHz (2.48) |
| Cascode sources, lowest | 465 MHz (245) | 319 MHz (114) | 480 MHz (177) | 217 MHz (42) | 213 MHz (50) |
| Pair sources, lowest | 167 MHz (88) | 127 MHz (45) | 352 MHz (130) | 126 MHz (24) | 128 MHz (30) |

At rest every pole is at least three times the crossover. The closest is the gate node GP, at 3.40 times in fast mode at 1.5 V and 4.53 times in low-power mode at 2.8 V. Its pole is the node's resistance RT (the gate resistor plus the replica diode's 1/gm, 110 kohm fast and 371 kohm low-power) times about 150 fF, of which MOP's own gate takes 107 fF in low-power mode and 130 fF in fast mode. GN sits higher because MON's gate capacitance is smaller (58 fF against 75 fF in low-power mode).

At the step's peak the crossover roughly doubles, because the conducting output device carries about 24 times its quiescent current in low-power mode and 11 times in fast mode, while its gate capacitance grows (MOP's from 75 fF to 122 fF up, low-power). The gate node of the conducting device then falls below three times the crossover (GP up at 2.29 times low-power and 1.61 times fast, GN down at 2.55 times fast and at 3.00 times low-power), and so do the folds on the starved side of the pair (FP up and FN down near 2.5 times in both modes) and N2 up in low-power mode (2.77 times). The steps themselves stay clean. The 100 mV step overshoots 0.10% up and 0% down in low-power mode and 0% in fast mode, and the 10 mV step 0% in both, at the capacitor node. The held peak keeps 55.5 deg of margin in low-power mode.

On the extracted buffer the margins are some 7 to 9 deg lower than on the schematic at ss_3v0_m20c and 100 pF, because of the wiring on the gate nodes. The worst margin over the three inputs, from `signoff sim signoff/vcom.toml stability --corner CORNER --at cload=LOAD -j 1`, lies at VDD/2 with 100 pF at every corner, and at 0.2 V with 330 pF and 1 nF except for low-power mode at 330 pF:

| Corner, load | Low-power | Fast |
|---|---|---|
| tt, 100 pF | 74.6 deg | 74.8 deg |
| ss_3v0_85c, 100 pF | 76.6 deg | 75.2 deg |
| ss_3v0_m20c, 100 pF | 70.4 deg | 71.7 deg |
| ff_3v6_m20c, 100 pF | 72.2 deg | 74.5 deg |
| ss_3v0_m20c, 330 pF | 86.8 deg | 96.9 deg |
| ss_3v0_m20c, 1 nF | 91.7 deg | 101.7 deg |
