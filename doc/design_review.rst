Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan (R1 to R10). The start-up line into the core, which changed the plan during
the first cut, was reviewed the same way, with the change described in writing (R11 to R13), and so was
the start-up discharge that followed from R11 (R14 to R16). The test path, which lets a tester read
VREF1 for the trim, and the later sections of the plan on supply rejection and the loop's stability were
reviewed the same way (R17 to R20), and three cases filed from a second reading of the plan are kept
as R21 to R23. A filter capacitor on VREF1, proposed for supply rejection together with the benches
of the loop and of the noise, was reviewed the same way (R24 to R26), and the capacitor was withdrawn.
The review of the quiet rail, the current outputs and the start-up transients gave R27 to R33. R27 to
R30, R32 and R33 are answered below with the rail. R31 concerns the current outputs, which are not
built yet; its row says so, and its coverage comes with them.
Each finding below was shown with a failing case and changed the plan or the circuit as
stated. No limit of the specification was eased. The last column names the row or run that covers the
finding and whether it has been run on the circuit yet. The figures come from ``make check`` of commit
6aaf987 and from ``make crossings`` and ``make brownout`` on the same circuits, unless the row says
otherwise.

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
     - line_regulation at every corner (run: 0.067 to 0.072 %/V with the core extracted), function
       at ss_2v8_0c (run), psrr_1k_stretch (run, unmet).
   * - R2
     - A starved loop (VEB 0.44 V at 100 pA) or one held by leakage (VEB 0.32 V at 1 pA) still gives
       about 1.12 V or 1.0 V and passed a rule of a final VREF1 above 1.0 V.
     - serious
     - Figures are printed only when the mean supply current over the last ms is at least 10 nA, the
       startup bench also needs a final VREF1 of 1.12 to 1.30 V, and the trim bench checks the current
       at every temperature.
     - startup at every corner (run), the planted start-up fault (run in CI, caught by the startup
       row), the tests of the measurement script.
   * - R3
     - Settling was budgeted with 0.2 pF on VREF1 and Ib of 100 pA, leaving out the weak-side fingers
       (0.25 to 0.36 pF), the error-amplifier gate and the 1 to 1.5 pF on V2, which gives 6 ms on VREF1
       alone.
     - serious
     - Weak sides of eight fingers give Ib = I0 / (1 + K/8), above 200 pA at ss_2v8_0c. The nodes are
       budgeted at ss_2v8_0c on the 1 ms ramp, and tails are doubled where the sum is too large.
     - startup at ss_2v8_0c on both ramps (run: 2.77 ms on the 1 ms ramp with the core extracted)
       and at the crossings with low-capacitance passives (run: 2.66 ms at most). The design notes
       name the slowest nodes; a node-by-node budget of C times swing over current was not written.
   * - R4
     - The model took its parameters at each corner's own supply and then added kline (VDD - 3.6 V),
       counting the supply effect twice: 3.8 mV at ss and 4.3 mV at ff against a 3 mV limit.
     - serious
     - The line term is referred to the supply at which the corner was characterised.
     - model_agreement at ss_2v8_0c and ff_4v5_70c, at points the fit did not use, both ends of the
       supply range among them (run: 0.79 and 1.30 mV with the core extracted).
   * - R5
     - The model held VREF1 at 0 V until VDD rose above 2.8 V, and the ss corner and both startup ramps
       end at exactly 2.8 V, so it never started there.
     - serious
     - The start voltage is a parameter from the startup bench at each corner, well below 2.8 V, with
       hysteresis.
     - the model's own testbench, which ramps to exactly 2.8 V (``make model-test``, run), and
       model_agreement at ss_2v8_0c (run, start supply 1.535 V).
   * - R6
     - The sign search stops at the largest code whose slope is still negative, so the residual is a
       whole step, and a binary count of fingers on one device over a range of 10% gives a largest step
       of 0.09 mV/K (78 ppm/C).
     - minor
     - The range covers the corner spread of the slope with a step to spare, and the steps are kept
       close in ln K.
     - tc_trimmed and tc_trimmed_stretch at every corner and crossing (run: 5.5 to 18.6 ppm/C), the
       tests of the trim script.
   * - R7
     - The default gmin of 1e-12 S puts about 19 pA into VREF1 through the weak-side junctions, a tenth
       of Ib.
     - minor
     - gmin=1e-15 in the configuration's spice options, with the leakage that remains in the design
       notes.
     - vref at ff_4v5_70c (run on the schematic: VREF1 moves by 2 uV between gmin of 1e-15 and
       1e-16 S).
   * - R8
     - The ratio mirror and the trim fingers of the PTAT generator, which enter VREF1 four times, had
       50 um2, leaving sigma/mean at 1.1 to 1.35%.
     - minor
     - Every device of the PTAT generator has at least 200 um2.
     - mismatch (run: 0.94% over 50 samples with the core extracted).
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
     - ``make brownout`` (run: VREF1 back within 1% 1.10 to 2.77 ms after the start of the return and
       the supply current within 5% after 3.3 ms at most, at the three corners and five crossings, held
       by the rows brownout_recovery and brownout_current). ``make brownout`` has not been run on the
       present circuit, and a brown-out below 1.0 V held longer than the 5 ms dips of the datasheet's
       table, with a return slower than 10 us, can fail to restart (datasheet, Start-up and supply
       disturbances).
   * - R11
     - With the start-up discharge gated by NB, the 1 ms ramp at ss_2v8_0c settled in 4.8 ms at code 100
       with 4% margin, and the higher codes lower Ib by 12%, which scales the Ib-limited part of the
       settling to about 5.3 ms at code 111.
     - serious
     - The start-up discharge was first gated by V1, which brought the case to 2.6 ms, and then by a
       PMOS copy of half the loop current (R14). The startup bench takes the code as a parameter, and
       a row of the configuration holds codes 000 and 111 to the same limit on both ramps.
     - startup_trim_codes at every corner (run: 2.79 ms at most) and the startup row of
       ``make crossings`` at codes 000, 100 and 111 (run).
   * - R12
     - The NBD injector let go of V2 before XS0 stopped kicking at every corner (SU of 1.32, 1.48 and
       1.08 V against 1.23, 1.41 and 0.97 V at tt, ss and ff), so V2 was left to its sink while the
       tails were still raised.
     - minor
     - The NBD injector is 4 um x 1 um, which moves its release below that of XS0.
     - startup at every corner (run), traces in the design notes.
   * - R13
     - The plan's budget and range no longer matched the circuit: the PTAT generator draws 6 nA
       against 4 nA, and the trim spans +3.7% and -5.9% of VPTAT around code 100, not +-6%.
     - minor
     - The design notes state the generator's current and the range as built, and the corner and
       crossing runs show that code 100 sits one step or less from the chosen code.
     - supply_current (run: 26.7 nA against 80 nA), trim at every corner and crossing (run: codes 100
       and 101).
   * - R14
     - With the discharge gated by V1, its current at the operating V1 runs from 1.75 nA (ss, 70 C)
       to 4.78 nA (ff, 0 C) against 2.5 to 3.1 nA of displacement current on the 1 ms ramp. At ff and
       0 C with low-capacitance passives SU is pinned near 0 V before the loop reaches 15% of its
       current, and a supply that returns from a dip over 1 ms gives only 1.16 nA of displacement.
       Simulated, a dip to 1.0 V with a 1 ms return took 11.8 ms to recover at ss_2v8_0c.
     - serious
     - XS1 mirrors a PMOS copy of half the loop current through a diode of its own size (SD), so the
       kick ends at the same share of the operating current at every corner, for 1 nA more supply
       current. The crossings now include ff and tt at 0 C and 2.8 V with low-capacitance passives,
       and the brown-out runs include returns over 1 ms.
     - startup at every corner (run: 2.79 ms at most), ``make crossings`` (run: 2.79 ms at most, at
       five crossings and codes 000, 100 and 111), ``make brownout`` (run with the core extracted:
       2.77 ms at most from the start of a 1 ms return; 5.47 ms before the start-up capacitor went
       from 1 to 1.5 pF, see R23).
   * - R15
     - The 10 us ramp had no result after the change of the discharge.
     - minor
     - The 10 us ramp is run at every corner and crossing.
     - startup at every corner and crossing (run: 1.47 to 1.79 ms).
   * - R16
     - A fast supply step after start-up (1.7 V in 1 us, 2.8 to 4.5 V) couples SU up to 1.66 V and
       fires the kick again for 0.33 to 0.57 ms; no row covers it.
     - minor
     - Recovery after steps of 0.9, 1.2 and 1.7 V in 1 us is run and recorded in the design notes. The
       kick is now held off statically while the loop runs, and the steps have rows (R29).
     - scratch runs at ff_2v8_70c, tt_3v6_27c, ss_2v8_0c and ss_2v8_0c_low_rc with the core extracted
       (run: 0.74 to 2.58 ms with the start-up capacitor of 1.5 pF).
   * - R17
     - Pad and probe leakage at 70 C that differs between VREF2 and VREF2R offsets the null by
       n VT dI / I, 11.5 to 13.5 uV a pA with one unit in each follower. A difference of 120 pA moves the
       hot reading by almost one trim step and can leave about 70 ppm/C after trim.
     - serious
     - In test each follower carries about twenty units more through a sink switched by VTEST, which
       draws nothing with VTEST at VSS. The ``trim_leakage`` bench adds 1 nA from each pin to VSS at
       70 C, equal and 25% larger on either pin, and the trim_leakage row requires the same code in
       every case.
     - trim_leakage at every corner (run: no code moved, the hot reading moved by 0.31 to 0.37 mV),
       trim_null_error at every corner (run: 0.05 to 0.13 mV), the planted fault
       ``replica_switch_on_vss`` (run: no null within six levels, the last level 131 to 141 mV from
       VREF1).
   * - R18
     - With VTEST at VSS the model gave VREF2R = VTEST + shift = -0.65 V, and it drove VREF2R before
       start-up, while the transistors hold 0 V because the replica is off.
     - minor
     - VREF2R is never below 0 V, and 0 V while the model is not running.
     - the model's own testbench (``make model-test``, run), both cases.
   * - R19
     - The capacitors first offered for PSRR (1 pF from PB to VDD, 0.5 pF from VGR to VDD, 1 pF from NB to
       VSS) raised PSRR at 1 kHz only from 15.6 to 17.6 dB, and the 17 pF a line that a single pole
       would need costs more area than the core and slows the loop's slow mode.
     - minor
     - The loop gain near one at the operating point is named as the cause, and any capacitor that is
       added is rerun on the startup row at ss_2v8_0c on the 1 ms ramp. An ac analysis at the running
       operating point later showed that the core turns an error of PB into up to 5.4 times as much
       ripple on VREF1 at 1 kHz. A lower loop gain moved VREF1 after trim and was withdrawn,
       capacitance on PB bought 3 to 6 dB for 2500 to 5000 um2 and was not kept, and a 2 pF filter on
       VREF1 was withdrawn after R24 (design notes, Supply rejection). No capacitor has been added.
     - psrr_1k_stretch (run, unmet: 15.46 to 16.67 dB after three recorded attempts), startup (run),
       ``make psrr-sweep`` (run).
   * - R20
     - The self-biased loop is positive feedback, so any operating point that a transient holds has a
       loop gain L below one, and a criterion of L < 1 cannot fail. L = 0.95 passes, yet it multiplies
       every disturbance of I0 by 20.
     - minor
     - A loop bench breaks the loop at the running operating point and prints 1/(1 - L) and the phase
       at each corner, held to a bound taken from the line and settling budgets.
     - loop_amplification and loop_slow_mode at every corner (run: L = 0.82 to 0.84, 1/(1 - L) = 5.54
       to 6.20 against 11, slow mode fitted to a step 0.47 to 0.70 ms against 0.83 ms in the CI run of
       commit 33d94be), the tests of the loop bench.
   * - R21
     - A dead VREF2 buffer passed every row: a copy with the sink's gates at VSS gave SIGNOFF PASS with
       VREF2 at 0.80 V at tt, because VREF1 and the supply current hardly move.
     - minor
     - The ``vref`` bench prints VREF2 and the sink current as a share of the unit current of the VEB
       branch, which the rows vref2 (0.45 to 0.80 V) and buffer_sink (at least 0.5) hold, and it prints
       nothing if VREF2R is above 50 mV with VTEST at VSS.
     - vref2 and buffer_sink at every corner (run: 0.535 to 0.677 V, 0.95 to 1.07), the planted fault
       ``dead_vref2_sink`` (run: the share falls to 1e-9 and VREF2 rises to 0.72 to 0.89 V), the tests
       of the measurement script.
   * - R22
     - The trim decided on VREF1, which no tester can read. A trim decided on VREF2's slope instead
       chose code 000 at every corner and left 109 to 133 ppm/C, because the follower's VGS falls with
       temperature.
     - serious
     - The replica follower and the pins VTEST and VREF2R let the tester read VREF1 by nulling, and
       the trim bench decides only on VTEST at the null, through the tester's loads.
     - vref1_trimmed, tc_trimmed and tc_trimmed_stretch at every corner (run: code 100, 6.7 to 7.9
       ppm/C), the same on 50 mismatch samples (run: 2.0 to 26.1 ppm/C), the tests of the trim
       script.
   * - R23
     - The brown-out runs dipped from 2.8 V to 0, 0.5, 1.0 and 1.5 V, at least 1.3 V deep, so a shallow
       dip that starves the loop without firing the start-up again (for example to 1.9 V at ss and 0 C,
       back over 10 us) was never run, and no run checked that the supply current recovers. Run here,
       long dips to 1.8 to 2.5 V left no stuck state, but the plan's own dip to 1.0 V with a 1 ms return
       took 5.47 ms at ss_2v8_0c_low_rc: NB and NG stay near 0.55 V through the dip, so the start-up
       followers into them barely conduct on a return of 1.8 V, and the loop regenerates by itself.
     - minor
     - ``make brownout`` adds dips of 5 ms to 1.8, 2.0, 2.2 and 2.5 V at ss_2v8_0c and
       ss_2v8_0c_low_rc, returning over 10 us and 1 ms, and prints the recovery of the supply current
       (within 5%, means over 0.1 ms) beside that of VREF1; four rows hold both to 5 ms. The start-up
       capacitor went from 1 to 1.5 pF, which lengthens the kick on a partial return.
     - brownout_recovery, brownout_current, brownout_shallow and brownout_shallow_current in
       ``make brownout`` (run with the core extracted: 2.77 ms, 3.3 ms, 2.21 ms and 2.2 ms at most;
       the dip to 1.0 V with a 1 ms return at ss_2v8_0c_low_rc now 2.13 ms), startup at every corner
       (run: 2.79 ms at most). ``make brownout`` has not been run on the present circuit, and a long
       brown-out below 1.0 V with a slow return can fail to restart (R10).
   * - R24
     - With 2 pF on VREF1, a dip of the supply to 1.3 V held for 20 ms at ss_2v8_0c and returning over
       1 ms left VREF1 outside 1% for 5.57 ms (5.89 ms at code 111, 5.17 ms at ss_2v8_0c_low_rc),
       against 3.33 ms without the capacitor. The loop survives the dip at a starved level, the
       outputs overshoot on the return while Ib lags, and only Ib pulls VREF1 back through the
       capacitor. No run held a dip longer than 5 ms, because the brown-out deck stopped at 25 ms.
     - serious
     - The capacitor was withdrawn (1 pF still took 5.34 ms). The brown-out deck runs 24 ms past the
       dip's hold and takes the trim code as a parameter, and ``make brownout`` adds dips to 1.2, 1.3,
       1.4 and 1.5 V held for 20 ms, returning over 10 us and 1 ms, at codes 000, 100 and 111, at
       ss_2v8_0c and ss_2v8_0c_low_rc.
     - brownout_long and brownout_long_current in ``make brownout`` (run: 4.15 ms and 3.6 ms at most
       over 48 cases each, with no filter on VREF1).
   * - R25
     - The loop deck fed the supply with the same ac signal as the break, so L held a path from the
       supply. At ss_2v8_0c this moved L by 4e-5 at low frequency but gave a magnitude of L of 0.106 against 0.074 at
       10 kHz.
     - minor
     - The supply carries an ac signal only in the noise run.
     - loop_amplification and loop_slow_mode (run).
   * - R26
     - The bench took the open loop's corner as the first point of its grid below -3 dB, up to 12%
       high: 2.24 kHz at ss_2v8_0c against 2.12 kHz interpolated, so the bound on 1/(1 - L) rested on
       a corner that the loop does not reach, and the slow mode was printed as 0.44 ms against
       0.465 ms.
     - minor
     - The corner is interpolated between the grid points, the bound is derived from 2.13 kHz, and the
       slow mode's time constant has a row of its own (at most 0.83 ms).
     - loop_slow_mode and loop_amplification (run), the tests of the loop bench.
   * - R27
     - With the pass gate loaded by a diode on VDD, the amplifier's current turns the pass on, so with no
       loop current the pass is off and VQ rises by less than 50 mV in 5 ms; the current source on VQ
       never starts. A fixed pull-down on the gate sets a floor of k times its current on the pass.
     - serious
     - The default XDEF pulls the pass gate down from power-up, with its gate kicked from VDD, and H,
       which the loop's current lifts, clamps it statically. After a dip to 1 V, H is left near 1 V, so
       the clamp is long and weak and the kick 1.8 pF, which a fast return overcomes.
     - startup on every ramp from 0 V at every corner, and the planted fault that removes XDEF, caught
       by the startup row (run). dip_settle at every corner (run: the fast return from 1.0 V at
       ss_2v8_0c now settles 1.99 ms after the top; the slow return takes 7.05 ms, in ``signoff/pending``).
   * - R28
     - At ss and 2.8 V a target of device drops falls 0.29 to 0.31 V faster over 0 to 70 C than the
       core's need, and the test sinks raise the rail's load from 22 nA to more than 100 nA.
     - serious
     - The target has ten triode units gated by VGR, whose drop is PTAT, and each follower's drain goes
       to VDD through an NMOS cascode gated by VQ.
     - rail_output, rail_dropout and rail_headroom (schematic run: VQ 2.361 V at ss_2v8_0c; VQ - S4
       0.308 V at 0 C and 0.442 V at 70 C, the same to 0.1 mV with VTEST at 1.3 V while the supply
       current rises from 27 to 86 nA).
   * - R29
     - A kick coupled from VDD and emptied by about 1 nA of loop current fires again on a supply step
       with the loop running: a 1.7 V step in 10 us puts about 2.5 pC into the kick capacitor, and the
       loop removes 10 fC in the edge. On the landed core a 1.7 V step in 1 us lifted VREF1 to 1.85 V.
     - serious
     - The core's injectors from VDD are gone. H, lifted to VDD by the loop's own current, shorts SU
       through XSH and XSHD while the loop runs, a static condition. The start-up hold in the core is
       set and released by Ib against I0, not by time. The current source's kick capacitor now runs
       from VQ, and the rail's default is clamped by H while the loop runs.
     - step_excursion_small, step_excursion_large, step_settle and step_junction at every corner, with
       VQ and the default's gate D traced (``signoff run`` of commit b2da121, core
       extracted: 0.29% and 1.04% of VREF1 on 0.5 V and 1.7 V steps, back within 0.04 ms, junctions
       at most 0.045 V; VQ moves by 47 to 68 mV and D by at most 46 mV, so the default does not fire).
   * - R30
     - On a fast dip below the blocks' supply the charge of the core's nodes and of a rail's capacitor
       must go somewhere, and the junction printout did not look at every diffusion: a rail's pass
       device would be forward-biased by about 0.71 V at its drain on VQ.
     - serious
     - The startup, brown-out and supply-step decks take every junction of the reference from the
       netlist that the run simulates (every MOS diffusion against its body, every n-well against the
       substrate, the pnp's collector) and print the largest forward voltage on the rise and on the
       fall. The 0.3 V limit holds on every ramp, return and step, and the fall is stated. The pass's
       well follows the higher of VDD and VQ through XW2, gated by VDD, and XW1, gated by the pass
       gate, which rises to VDD whenever VQ is above its target; every PMOS on VQ has its well on VQ
       or on its own source, and the printout lists their diffusions with the rest.
     - startup_junction, startup_junction_4v5, dip_junction and step_junction at every corner, with the
       fall printed (``signoff run`` of commit b2da121, core extracted: 0.38 and
       0.37 V on 1 us ramps in ``signoff/pending``, 0.21 V on returns, 0.045 V on steps).
   * - R31
     - With nothing drawn at IEN low, each copy of NB or PB in the current outputs goes from zero to full
       current on an IEN edge and puts 1.7 to 2.8 fC into NB through its overlap capacitance, which
       moves I0 by 6 to 8%, and the loop's slow mode decays it only to 11% in 1 ms.
     - serious
     - The copies and their cascodes stay on, and IEN steers each cascode's drain between the local
       diode and a dummy. The supply budget with IEN low is 36 nA.
     - Not yet covered: the current outputs are not built. The supply_budget row (33.2 nA at
       tt_3v6_27c against 36 nA) keeps their room, and the disturbance row for IEN comes with them.
   * - R32
     - One inverter a pin on VQ turns the default code 100 into 011 in the core and sends the trim
       search the wrong way.
     - minor
     - Each trim pin passes through two inverters on VQ.
     - startup_trim_codes and every trim row at every corner (run: VREF1 after trim 1.2606 to
       1.2614 V, and 1.2178 to 1.2834 V over 50 mismatch samples).
   * - R33
     - A transient PSRR sweep to 100 kHz costs minutes a point.
     - minor
     - ``make psrr-sweep`` runs an .ac at the running operating point from 10 Hz to 100 kHz at the three
       corners (the ``psrr_ac`` bench), and the transient fit stays at 1 kHz for the row.
     - psrr_1k and psrr_1k_stretch at every corner (run: 44.5 to 46.7 dB), and ``make psrr-sweep``.
