Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below was shown with a failing case and changed the plan as
stated. No limit of the specification was eased. The last column names the row or run that covers
the finding and whether it has been run on the circuit yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Pairs with their bodies at VDD: n falls from 1.78 to about 1.45 as the source-to-body voltage
       grows, so a step from 2.8 to 4.5 V lowers VREF1 by 67 to 86 mV (3.2 to 4.2 %/V) and leaves
       PSRR near 10 dB.
     - serious
     - Every pair of the PTAT generator and the duplicator sits in its own n-well tied to its common
       source. Only tails, mirrors and the current source share the VDD well.
     - line_regulation at every corner (run: 0.066 to 0.070 %/V on the schematic), function at
       ss_2v8_0c (run), psrr_1k_stretch (run, unmet).
   * - R2
     - A starved loop (VEB 0.44 V at 100 pA) or one held by leakage (VEB 0.32 V at 1 pA) still gives
       about 1.12 V or 1.0 V and passed a rule of a final VREF1 above 1.0 V.
     - serious
     - Figures are printed only when the mean supply current over the last ms is at least 10 nA, the
       startup bench also needs a final VREF1 of 1.12 to 1.30 V, and the trim bench checks the current
       at every temperature.
     - startup at every corner (run), the planted start-up fault (listed, run in CI), the tests of
       the measurement script.
   * - R3
     - Settling was budgeted with 0.2 pF on VREF1 and Ib of 100 pA, leaving out the weak-side fingers
       (0.25 to 0.36 pF), the error-amplifier gate and the 1 to 1.5 pF on V2, which gives 6 ms on VREF1
       alone.
     - serious
     - Weak sides of eight fingers give Ib = I0 / (1 + K/8), above 200 pA at ss_2v8_0c. The nodes are
       budgeted at ss_2v8_0c on the 1 ms ramp, and tails are doubled where the sum is too large.
     - startup at ss_2v8_0c on both ramps (run, unmet on the 1 ms ramp).
   * - R4
     - The model took its parameters at each corner's own supply and then added kline (VDD - 3.6 V),
       counting the supply effect twice: 3.8 mV at ss and 4.3 mV at ff against a 3 mV limit.
     - serious
     - The line term is referred to the supply at which the corner was characterised.
     - model_agreement at ss_2v8_0c and ff_4v5_70c (not built yet).
   * - R5
     - The model held VREF1 at 0 V until VDD rose above 2.8 V, and the ss corner and both startup ramps
       end at exactly 2.8 V, so it never started there.
     - serious
     - The start voltage is a parameter from the startup bench at each corner, well below 2.8 V, with
       hysteresis.
     - the model's own testbench and model_agreement at ss_2v8_0c (not built yet).
   * - R6
     - The sign search stops at the largest code whose slope is still negative, so the residual is a
       whole step, and a binary count of fingers on one device over a range of 10% gives a largest step
       of 0.09 mV/K (78 ppm/C).
     - minor
     - The range covers the corner spread of the slope with a step to spare, and the steps are kept
       close in ln K.
     - tc_trimmed and tc_trimmed_stretch at every corner, the tests of the trim script.
   * - R7
     - The default gmin of 1e-12 S puts about 19 pA into VREF1 through the weak-side junctions, a tenth
       of Ib.
     - minor
     - gmin=1e-15 in the configuration's spice options, with the leakage that remains in the design
       notes.
     - vref at ff_4v5_70c (run).
   * - R8
     - The ratio mirror and the trim fingers of the PTAT generator, which enter VREF1 four times, had
       50 um2, leaving sigma/mean at 1.1 to 1.35%.
     - minor
     - Every device of the PTAT generator has at least 200 um2.
     - mismatch (run: 0.97% over 50 samples).
   * - R9
     - A single long PMOS source of the VEB branch moves its current by about 9 %/V through DIBL, which
       moves VEB by 2.3 mV/V, half the line budget.
     - minor
     - The source is cascoded.
     - line_regulation (run).
   * - R10
     - A supply dip of less than about the start-up NMOS threshold (0.85 V at ss and 0 C) gives no
       start pulse.
     - minor
     - Recovery after dips to 0, 0.5, 1.0 and 1.5 V is run outside CI as a make target and recorded in
       the design notes.
     - brown-out target (not built yet).
