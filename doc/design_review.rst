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
     - Each stood under a key with no colon in signoff/pending until it was built. The sleep mode is
       still listed.
     - the pending list that CI prints
