Design review
=============

The plan of the buffer was reviewed before design by reading it against the specification and working
concrete cases by hand. Each fault below was shown with a failing case and is fixed in the design. A later
reading of the plan added R7, which concerns the behavioural model. The last column names the run that
covers each case, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Low-power, tt, VIN at VDD/2, 100 pF with 200 ohm. With the gate resistor returned to a replica diode
       at 0.1 uA, the diode's own n UT / I (about 400 kohm) adds to RG, so A1 doubles and the gate pole
       falls below the crossover. The margin came to 24 to 30 deg.
     - breaks pm_lp
     - Replicas at 4 Iu (about 100 kohm), output devices four replicas wide, RG of 260 kohm (52 kohm fast).
     - stability bench, rows pm_lp and pm_fast, cload of 100 pF, 330 pF and 1 nF at every corner
   * - R2
     - ss_3v0_m20c, low-power, VIN at VDD - 0.2 V, 100 pF. Cold raises both transconductances, the NMOS
       pair alone carries 2 N Iu with a low slope factor, and wcs rppd raises RG. The crossover reached the
       gate pole and the margin fell to about 40 deg.
     - likely breaks pm_lp
     - Loop budgeted at this case, gate node capacitance kept small, mirror poles above 5 MHz.
     - stability bench at VIN of VDD - 0.2 V, every corner; the crossing run ff_3v6_m20c_wcs (fast cold
       transistors, wcs rppd) outside CI, 63.7 deg on the extracted layout (doc/crossings.md)
   * - R3
     - tt, VIN at 1.65 V. Uncascoded cross outputs into GP and GN sit about 2 V away from their diodes,
       and their excess current turns both output devices on together. DIBL between the replicas and the
       output devices adds to it. The estimate was Iq of 9.1 uA and 43 uA.
     - likely breaks iq_lp, iq_fast
     - Cascoded cross outputs, MON and its replica 1 um long, output current rise over the range below 1.5
       times. With the 4 um long mirrors we chose, leaving out the GP cascodes moved the low-power Iq by only
       5% in simulation, so the cascodes are kept mainly for matching.
     - iq bench (rows iq_lp and iq_fast), output quiescent curve in the datasheet
   * - R4
     - Any corner, low-power, VIN at 0.15 V, with mismatch. The PMOS pair's signal passes three mirrors
       at weight about 1, and 20 um2 mirrors give 3 sigma of about 11 mV.
     - risk to dc_error_lp, dc_error_fast
     - Summing mirrors of 16 um2 at 4 um length (the diodes of the PMOS pair), MON 1 um long for gain near
       the rails.
     - dc bench, 20 mismatch samples at every corner
   * - R5
     - tt, low-power, 0.2 V to 2.8 V into 1 nF. A model of one slew rate followed by a linear response
       leaves slewing at an error of about 0.8 V and is 57% off, because the output current is exponential
       in the gate swing.
     - likely breaks model_lp
     - The model's output current follows 2 I_Q sinh(A1 e / (n UT)), clipped at the slew current.
     - model bench, rows model_lp and model_fast, at every corner on the extracted buffer.
   * - R6
     - ss_3v0_m20c, fast, rising edge. Once VOUT passes about 2.0 V the PMOS pair's tail collapses, the
       signal current falls by a third, and one slew rate per edge puts the model about 25% off.
     - risk to model_fast
     - Two clip segments per edge, split at the far pair's cut-off.
     - model bench at ss_3v0_m20c. The model's pairs cut off by a fitted logistic of the higher (N) or
       lower (P) of VIN and VOUT, and its slew current follows the tail that is still steered.
   * - R7
     - Low-power, 1 nF, VIN steps from 0.2 V to 1.65 V. Both tails follow VIN, so the signal current stays
       near 1.0 uA for the whole edge and the far pair never cuts off. A clip that assumes 1.5 uA until
       cut-off predicts about 3.6 us of slewing where the transistors take about 9 us. The model rows only
       compare the 0.2 V to 2.8 V step, where the assumption holds.
     - risk to the model in full-chip use
     - The clip is derived from both tail currents, set by VIN, and from which pairs conduct at the present
       VOUT. The model bench also compares a 0.2 V to 1.65 V step and its reverse with the transistors,
       within 15%.
     - model bench, rows model_midrange_lp and model_midrange_fast of our own configuration, at every
       corner.

Review of the first circuit
---------------------------

The first circuit was read cell by cell and run whole at the four corners. Every transistor row held.
Two findings needed repair.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - MODE left open, for example an unbonded pin. The input of the first mode inverter floats, so the
       buffer can sit between modes. With MODE released at mid-supply the tt run held MODE at 1.60 V and
       drew 111 uA through the inverters.
     - wrong state after a board or integration slip
     - A weak copy of the reference diode (xmpd, 0.5u/8u) sinks a few nA from MODE, so an open pin falls
       to low-power. The fast-mode supply current did not move at the fourth digit (33.586 uA).
     - iq bench, run with MODE driven to mid-supply and released at 20 us (figures iq.open_ua and
       iq.open_mode_v): 7.23 uA with MODE at 0 V at tt.
   * - C2
     - The pending list left out three parts of the specification that were not built: the datasheet,
       our own script that measures LU.b and the wide-metal spacing, and the sleep mode.
     - unmet parts not printed
     - Each stood under a key with no colon in signoff/pending until it was built. The sleep mode was
       the last, and left the list when its rows held.
     - the pending list that CI prints

Review of the drawn buffer
--------------------------

The drawn buffer was run whole, its extraction read against the schematic and its layout against the
kit's layout rules, and the low-power quiescent current was run with mismatch. Three findings needed
repair, and one comment was wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Case
     - Severity
     - Repair
     - Covered by
   * - C3
     - tt, low-power, 50 fixed-seed mismatch samples on the extracted buffer: a mean of 7.37 uA and a
       sigma of 0.40 uA, 3 samples above 8 uA. The bias chain carried two thirds of the variance, the
       low-power leg ran 6.5% high because its drain sat at VBP, and the benches' 100 Mohm added 5.3% to
       the reference.
     - yield loss against iq_lp
     - Bias chain at four times its gate area at the same W/L. The low-power leg under a cascode whose
       gate comes from a cascode diode above the reference, so its drain sits at the reference's voltage.
       Gate-node mirrors of the summing stages at four times their area. Every bench gives IBIAS exactly
       0.5 uA (10 Gohm beside the source). The phase margin was rerun at every corner.
     - own row iq_lp_3sigma (mean plus three sigma of 50 samples at tt), and pm_lp and pm_fast
   * - C4
     - MON drives the pad and had no closed guard ring of its own, no double ring towards the output
       PMOS, and a replica diode and a switch within 3 um.
     - latch-up risk on a pad-connected output
     - MON in its own substrate-tie ring, whose top side and a tie row under the output stage's N-well
       form the double ring.
     - our rule script (`make rules`, test test_rules_buffer) finds every MOS on VOUT and requires a
       closed ring around each, with known-answer layouts that pass closed and fail with a gap;
       DRC and LVS of the drawn buffer
   * - C5
     - A mode change at tt, extracted: TopMetal1 trunks ran VBN beside FAST_B, and 13.3 fF moved VBN on
       each mode edge, so the electrode moved by up to 2 mV.
     - eats into the hold window
     - The mode and enable trunks (FAST, FAST_B, HOLD, HOLD_B, MODE, EN) run beyond the VDD trunk, away
       from VBP and VBN.
     - own row hold, its MODE changes both ways in each mode
   * - C6
     - The comment on the fast-mode leg switch called it a switch well below 1 kohm. It carries 0.4 uA
       below threshold and cascodes the leg.
     - wrong comment
     - The comment says what it does.
     - reading cells/vcom_bias.spice

Review of the sleep-mode plan
-----------------------------

The sleep-mode plan was read against the built cells, and the plan's switch and clamps were run in
copies of them. Three faults were shown and one claim was wrong. The plan carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - EN rises, and the gate clamps wait for an inverter that watches the MON replica. While GN is
       clamped the replica's 4 Iu flows out through RGN, so the replica node sits near 0.1 V, below its
       threshold, and the clamps never release.
     - the buffer never wakes
     - A bias-ready detector with its own copies: an NMOS copy of VBN sinks against a PMOS copy of VBP
       at half weight, its output DET is preset high while asleep and falls only once VBN is up.
       HOLD_B is the NOR of SLEEP and DET.
     - rows wake_lp and wake_fast at every corner
   * - S2
     - The sleep current read at the supply source includes the 0.5 uA of the reference, which the
       reference diode keeps drawing, and the bench's own parallel resistor.
     - the row fails for a reason outside the buffer
     - The sleep bench reads the VDD pin through a 0 V source in series with it, with IBIAS on and off.
     - own row sleep_current
   * - S3
     - A long sleep at the fast hot crossing: MOP leaks about 1.6 nA with Vgs = 0 and 3.4 V across it,
       so 1 nF rises by 10 mV in about 6 ms.
     - the electrode drifts in a long sleep
     - An own row on the output leakage, at most 1 nA, at the four corners. The fast hot crossing is run
       outside CI and recorded.
     - own row sleep_leakage; the crossing ff_3v6_85c in crossings.md
   * - S4
     - A 1 ms EN ramp keeps the trigger's input stack conducting while EN sits between its thresholds.
     - wrong claim in the plan, no row broken
     - Long, narrow input devices limit that current.
     - enable bench, its stretch row enable_stack, which prints the stack current just before the
       trigger switches

Review of the built sleep mode
------------------------------

The built sleep mode was run whole from a clean clone and its cells and benches were read. Every
binding row held at the four corners. All five findings are repaired.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - model_ripple_lp and model_ripple_fast, met before the sleep mode, read 3.23 dB and 4.51 dB
       against 3 dB. The fast-mode supply transconductance has a notch between 0.6 and 2.5 MHz.
     - once-met rows missed
     - The supply path is fitted to the closed-loop supply response on the electrode load, taken
       back through the model's own loop, with two first-order sections.
     - model bench, rows model_ripple_lp and model_ripple_fast at every corner
   * - T2
     - ss_3v0_m20c with 100 pF and 200 ohm: the phase margin fell to 56.6 deg low-power and 51.4 deg
       fast, and a 100 mV step overshoots 12.4% and 13.6% at tt.
     - margin lost, no row missed
     - The gate-node mirrors of the summing stage back at the area of its other mirrors, and the fold
       diodes with their gate-node copies at half their length (see M1 and M2 below).
     - stability bench, own rows pm_lp_margin and pm_fast_margin (60 deg); step bench, own rows
       overshoot_lp and overshoot_fast (10%); the crossings
   * - T3
     - The sleep bench's leakage runs start their measures at 0, so a failed measure reads as 0 nA.
       An ``avg`` over a window outside the run also reads 0 instead of failing.
     - a check that cannot fail on a failed measure
     - Every average of the sleep bench comes from the running charge, read with ``find`` at the
       window's edges from a start value that fails, and is tested before use.
     - sleep bench; own tests test_bench_sleep_known and test_bench_failed_measures, which move each
       window out of the run on a stand-in and require the deck to print no figure
   * - T4
     - ``make main`` on a fresh clone stops, because the function bench needs the drawn layout.
     - the main job fails for a new user
     - ``make main`` builds the layout before it runs the function bench.
     - ``make main`` on a fresh clone
   * - O2
     - The settle bench's low-power step takes 44.6 us at ss_3v0_85c, half again as long as before
       the sleep mode.
     - none against the limit
     - The NMOS bias master xmbn was one 8u/8u device while its copies are 4 um long, so every copy
       of VBN ran 10 to 17% short. It is now two 8u/4u units in series.
     - settle bench, rows settle_lp and settle_fast; the cause is recorded in failures.md

Review of the margin plan
-------------------------

The plan for the loop margin was read with the built cells, and its cases were run on copies of the
schematic. Two faults were shown, and both are fixed in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - ss_3v0_m20c with 100 pF. The plan budgeted the poles at VIN = VDD - 0.2 V, but the lowest
       margin was mid-range, 64.7 deg low-power and 60.4 deg fast at VDD/2 on the schematic.
     - a design sized to the plan's case can miss the 60 deg rows
     - Every internal pole is budgeted at all three stability inputs, in both modes.
     - stability bench at 0.2 V, VDD/2 and VDD - 0.2 V, own rows pm_lp_margin and pm_fast_margin;
       the pole budget in the datasheet (``make pole-budget``)
   * - M2
     - ss_3v0_m20c, low-power, 100 mV step at 1.65 V into 100 pF. The margin held, but the step
       overshot 13.0% on the schematic, because the class-AB output current and the crossover rise
       with 100 mV of error.
     - the overshoot row is missed while the margin row holds
     - The 100 mV step is a sizing case. The poles are budgeted at its peak output current as well,
       which moved the folds FP and FN to half their length.
     - step bench, own rows overshoot_lp and overshoot_fast; the pole budget at the step's peak

Review of the discharge plan
----------------------------

The plan for the active discharge was read with the built cells, and its cases were run on copies of
the schematic. Two faults were shown, and both are fixed in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The hold bench was to gain a discharge followed by a wake-up. The hold row takes the largest
       move from the value before each event, and a discharge moves the electrode by all of VIN.
     - the hold row fails by construction
     - The hold bench judges DIS rising and falling while awake, and a sleep with DIS let go and
       IBIAS off. The discharge itself and the wake-up from it are judged by discharge_time and by
       the wake rows, whose bench now holds DIS high.
     - hold bench, row hold; discharge bench, rows discharge_time and discharge_peak; wake bench,
       rows wake_lp and wake_fast
   * - D2
     - EN low, DIS open, IBIAS off while asleep. The pull-downs copied from the reference diode sink
       only a few pA once IBIAS stops, so an open DIS floats in exactly the state in which it acts.
       EN's pull-down has the same dependence.
     - an open pin may discharge the electrode or draw crowbar current asleep
     - A keeper that needs no IBIAS on each pin: on DIS a weak NMOS gated by the inverted pin, on EN
       one gated by SLEEP. A pin driven high turns its keeper off, so it draws nothing from it.
     - sleep bench, its run with EN and DIS let go, IBIAS off and 10 nA into each pin (row
       sleep_current, and the run fails if either pin rises or DCHG turns on); hold bench, its
       last sleep. With both keepers taken out of a copy of the schematic, EN rose past 10 V in that
       run at tt and the sleep bench printed no figure.

Review of the datasheet's conditions
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The reference window and the PSRR rows claimed more than their runs: the sweep ran only at the
       sign-off corners, the psrr bench only at VIN = VDD/2.
     - overstated
     - Narrowed to the conditions run.
     - make plot-reference; psrr bench
