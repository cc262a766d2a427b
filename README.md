# docnanoref

docnanoref is an always-on, resistor-less nanoamp bandgap reference in SKY130 (sky130A) that runs
directly from a Li-ion cell. It gives VREF1 of about 1.26 V from a 2.8 to 4.5 V supply over 0 to 70 C
with 33 nA of supply current, and a buffered, level-shifted test copy VREF2. VREF1 is the
emitter-base voltage of a pnp_05v5 plus four PTAT steps, each the gate-voltage difference of a PMOS
pair in weak inversion, so the design needs no resistor. A low-dropout quiet rail VQ of about 2.35 V
supplies the current source, the VEB branch, the core and the trim pins, so VREF1 rejects supply
ripple by 44 dB or more at 1 kHz. Every device on the battery is a g5v0d10v5 transistor, and each pair
sits in its own n-well tied to its common source. A 3-bit code on pins trims the PTAT step at
production test, through the test pins alone.

```
 VDD (2.8 to 4.5 V) --+----------------------------------------------+
                      |                                              |
        +-------------+-------------+                                |
        | bgr_rail                  |<-- NB, VGR, H from the         |
        | PMOS pass, 29 pF on VQ,   |    current source (bias,       |
        | folded error amplifier,   |    target, hold)               |
        | default held off by H     |                                |
        +-------------+-------------+                                |
                      | VQ, about 2.35 V: supply of the four blocks  |
                      | below and of the followers' gates            |
                      v                                              |
 +--------------------+  PB   +------------+  V1                     |
 | bgr_current_source |------>| bgr_veb_   |------+                  |
 | self-biased loop,  |       | branch     |      |                  |
 | start-up kick,     |       +------------+      v                  |
 | hold H             |  PB   +---------------------------+          |
 |                    |------>| bgr_core (drawn)          |          |
 +--------------------+       | PTAT generator, trim,     |--> VREF1 |
        | NB                  | duplicator, start-up hold |          |
        |                     +---------------------------+          |
        |   TRIM2..0 --> bgr_pins --> T2..0 ---^   | VREF1           |
        |               (two inverters a pin)      v                 |
        |                     +---------------------------+  drains  |
        +-------------------->| bgr_buffer                |<---------+
                              | VREF2 follower, replica   |--> VREF2
                              | follower on VTEST,        |--> VREF2R
                              | test sinks                |<-- VTEST
                              +---------------------------+
```

## Results

From `make check` through `.ci/run` in a fresh clone of commit b2da121 with an empty HOME, on
2026-12-25 (signoff 1.6c). CI took 15.0 minutes on 8 cores. `signoff/bgr_core.toml` ends in
`SIGNOFF PASS`, and `signoff/bgr.toml` in `SIGNOFF OPEN`, which is not a sign-off: every row of the
specification is met, and the project's own rows that are not met stand in `signoff/pending`
(forward junctions on 1 us ramps, the slow return from a dip to 1.0 V, and the current source's slow
mode). In `signoff/bgr.toml` the core is simulated from its extracted layout (capacitance only) and
the other blocks, the quiet rail among them, from their schematics with estimated wire loads. Rows
are held at tt_3v6_27c, ss_2v8_0c and ff_4v5_70c, and the value given is the worst of the three. The
trim decides only on VTEST, VREF2 and VREF2R, through a tester's loads.

| Row | Limit | Result | Status |
|---|---|---|---|
| VREF1 at 27 C after trim | 1.12 to 1.30 V | 1.2606 to 1.2614 V | met |
| Temperature coefficient after trim, 0 to 70 C | at most 120 ppm/C | 8.7 ppm/C | met |
| Temperature coefficient after trim, stretch | at most 60 ppm/C | 8.7 ppm/C | met |
| Line regulation, 2.8 to 4.5 V at 27 C | at most 0.4 %/V | 0.00087 %/V | met |
| Supply current at 3.6 V, 27 C, tt | at most 80 nA | 33.2 nA | met |
| Settling after 10 us and 1 ms ramps to 2.8 V | at most 5 ms | 4.09 ms (ss_2v8_0c, 1 ms) | met |
| The same at trim codes 000 and 111 (own row) | at most 5 ms | 4.42 ms (ss_2v8_0c, 1 ms, 111) | met |
| VREF1 sigma/mean before trim, 50 samples at tt | at most 2.0% | 0.94% | met |
| VREF1 at the default code, tt | 1.12 to 1.30 V | 1.2614 V | met |
| VREF1 at the default code, every corner | 1.12 to 1.30 V | 1.2606 to 1.2614 V | met |
| Model against transistors, held-out codes, supplies and temperatures | at most 3 mV | 1.28 mV (ff_4v5_70c) | met |
| PSRR at 1 kHz, stretch | at least 40 dB | 44.5 dB (ff_4v5_70c) | met |
| PSRR at 1 kHz (own row) | at least 40 dB | 44.5 dB (ff_4v5_70c) | met |
| VQ at ss_2v8_0c (own row) | at least 2.3 V | 2.361 V | met |
| VDD - VQ at 2.8 V (own row) | at least 0.3 V | 0.439 V (ss_2v8_0c) | met |
| VQ - S4 at ss and 2.8 V, 0 and 70 C, VTEST low and high (own row) | at least 0.2 V | 0.307 V (0 C) | met |
| The rail's own current at tt (own row) | at most 4 nA | 3.07 nA | met |
| Supply current at tt (own row) | at most 36 nA | 33.2 nA | met |
| Phase margin of the rail's loop, VTEST low and high (own rows) | at least 45 degrees | 92 degrees (tt_3v6_27c) | met |
| Gain margin of the rail's loop, VTEST low and high (own rows) | at least 10 dB | 48.0 dB (ff_4v5_70c) | met |
| VREF1 noise with the rail against 1.1 times without it (own rows) | 119.8, 126.2, 113.2 uV | 109.3, 114.9, 104.4 uV | met |
| Overshoot on ramps of 1 us, 10 us and 1 ms to the corner supply (own row) | at most 5% (2%) | 7e-5% (ss_2v8_0c, 1 us) | met, stretch met |
| The same to 4.5 V (own row) | at most 5% (2%) | 3e-5% (ss_2v8_0c, 1 us) | met, stretch met |
| Settling after the top of those ramps (own rows) | at most 5 ms (2 ms) | 3.09 ms, 2.75 ms to 4.5 V (ss_2v8_0c, 1 ms) | met, stretch unmet |
| Largest forward junction on those ramps (own rows) | at most 0.3 V | 0.382 V (ff_4v5_70c), 0.373 V to 4.5 V (ss_2v8_0c), 1 us ramps | unmet |
| Settling after 5 ms dips to 0 to 2.5 V, returns of 10 us and 10 ms (own row) | at most 5 ms (2 ms) | 7.05 ms (ss_2v8_0c, 1.0 V, 10 ms) | unmet |
| Overshoot after those dips (own row) | at most 5% (2%) | 14.0% (tt_3v6_27c, 1.0 V, 10 ms) | unmet |
| Largest forward junction on the returns (own row) | at most 0.3 V | 0.212 V (ss_2v8_0c, from 0 V) | met |
| VREF1 excursion on 0.5 V supply steps in 10 us (own row) | at most 2% | 0.29% (ff_4v5_70c, up) | met |
| VREF1 excursion on 1.7 V supply steps in 10 us (own row) | at most 5% | 1.04% (ff_4v5_70c, up) | met |
| Back within 1% after those steps (own row) | at most 2 ms | 0.04 ms (ff_4v5_70c, 1.7 V up) | met |
| Largest forward junction on those steps (own row) | at most 0.3 V | 0.045 V (ss_2v8_0c, 1.7 V up) | met |
| Largest 1/(1 - L) of the current source's loop (own row) | at most 11 | 6.21 (ss_2v8_0c) | met |
| Slow mode of that loop, fitted to a step (own row) | at most 0.83 ms | 0.857 ms (ss_2v8_0c) | unmet |
| VREF1 noise from 0.1 to 10 Hz, .noise estimate, stretch (own row) | at most 100 uV | 114.9 uV (ss_2v8_0c) | unmet |
| VREF2 at the default code (own row) | 0.45 to 0.80 V | 0.535 to 0.675 V | met |
| VREF2 sink against the unit current (own row) | at least 0.5 | 0.95 | met |
| VTEST at the null against VREF1 (own row) | at most 1 mV | 0.10 mV | met |
| Trim codes moved by 1 nA of pad leakage on both pins at 70 C, 0.25 nA apart (own row) | none | none | met |
| Temperature coefficient after trim, worst of 200 seeds of tester noise (own row) | at most 120 ppm/C (60) | 38.0 ppm/C (ff_4v5_70c) | met, stretch met |
| VREF1 after trim, 50 mismatch samples at tt (own row) | 1.12 to 1.30 V | 1.2178 to 1.2834 V | met |
| Temperature coefficient after trim, 50 samples (own row) | at most 120 ppm/C (60) | 26.6 ppm/C | met, stretch met |
| Drift of the null error from 0 to 70 C, 50 samples (own row) | at most 0.7 mV | 0.147 mV | met |
| VREF1 with the core extracted (`bgr_core.toml`) | 1.12 to 1.30 V | 1.2606 to 1.2614 V | met |

1 nA of pad leakage on one pin alone moves the trim code by one (datasheet, Trim).

The CI run of commit d659cc5, the same way on 2026-12-26 (11.6 minutes), gave the same worst figure on
every row, the same verdicts and the same open rows, and the area below. `bgr_core.toml` also passes
DRC, LVS and extraction of the drawn core, whose area is 0.0208 mm2 in that run. Its
DRC does not run the kit's rule diff/tap.22, the thick-oxide marker's enclosure of diffusion and tap
by 0.18 um; `tests/test_layout.py` in `make check` checks that rule on the drawn core, which meets it,
and finds the three edges of a planted marker drawn on the blocks' footprint. The
quiet rail is not drawn yet; its capacitors need about 0.016 mm2 of MIM. The six planted circuit faults
(start-up capacitor, start-up hold released early, small pnp, dead VREF2 sink, replica switch on VSS,
and the rail without its default) and the planted layout fault are caught. Outside CI, `make crossings`
and `make psrr-sweep` ran once on the circuits of commit b2da121 (design notes, Crossings and
brown-out, Quiet rail): every crossing holds its rows, and PSRR is 44.5 to 46.7 dB at 1 kHz and at
least 39.9 dB from 10 Hz to 100 kHz, least near 5 kHz. `make brownout` was last run on the circuits of
commit 6aaf987, before the present start-up and the rail, and a brown-out that holds the supply below
1.0 V longer than the 5 ms dips of the table and returns slower than 10 us can leave the reference off
(datasheet, Start-up and supply disturbances). `make transients` (100 ms ramps and 200 ms dips, outside
CI) ran on the circuits of commit b2da121: the ramps meet every row, and the 200 ms dip to 1.0 V with a
10 ms return takes 7.43 ms at ss_2v8_0c_low_rc against 5 ms and overshoots by 6.8% at tt_3v6_27c
(design notes, Slow supply transients).

The datasheet is `doc/datasheet.rst`. The design is described in `doc/design_notes.rst`, the review of
its plan in `doc/design_review.rst`.

## Ports

The top cell is `.subckt bgr_top VDD VSS TRIM2 TRIM1 TRIM0 VTEST VREF1 VREF2 VREF2R` in `circuits/bgr_top.spice`.

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD | supply | 2.8 to 4.5 V | Li-ion cell, always on |
| VSS | ground | 0 V | |
| TRIM2, TRIM1, TRIM0 | input | 0 or VDD, static | trim code, TRIM2 is the MSB, default code 100; a larger code gives a larger PTAT step; each drives two inverters on VQ |
| VTEST | input | VSS in use, near VREF1 in test | gate of the replica follower; tied to VSS in the application |
| VREF1 | output | about 1.26 V | high impedance, for the gate of an error amplifier, never a pad |
| VREF2 | output | about 0.6 V | source-follower copy of VREF1 for test, loaded with 2 pF |
| VREF2R | output | 0 V in use, about 0.5 V in test | source of the replica follower, loaded with 2 pF like VREF2 |

The trim pins and VTEST drive gates only and must not float. A tester reads VREF1 by forcing VTEST
and moving it until VREF2 and VREF2R agree.

## Blocks

| Cell | File | Function |
|---|---|---|
| bgr_rail | `circuits/bgr_rail.spice` | quiet rail VQ: a PMOS pass from VDD with its gate on a diode to VDD, 29 pF of MIM on VQ, a folded error amplifier whose target is a branch of I0 through triode units gated by VGR and copies of the core's drops, a well switch, and a default that pulls the pass gate down until the loop's hold H rises |
| bgr_current_source | `circuits/bgr_current_source.spice` | self-biased loop on VQ with a triode PMOS resistor and self-cascoded mirrors, a capacitor-coupled kick from VQ into NB that the loop's own current holds off while it runs; bias lines PB and NB for the unit current I0 of about 2 nA |
| bgr_veb_branch | `circuits/bgr_veb_branch.spice` | cascoded copy of I0 into a pnp_05v5, gives V1 |
| bgr_ptat_generator | `circuits/bgr_ptat_generator.spice` | two series PMOS pairs, V2 - V1 = VPTAT, 3-bit trim on the first ratio mirror, one unit into NBD while the start-up hold lasts |
| bgr_duplicator | `circuits/bgr_duplicator.spice` | four stacked PMOS pairs on long NMOS mirrors, VREF1 = V1 + 4 VPTAT, and the start-up hold (ST), which keeps V3, V4 and VREF1 at VSS until Ib arrives |
| bgr_core | `circuits/bgr_core.spice` | the PTAT generator and the duplicator, drawn as one cell by `layout/bgr_core.py` |
| bgr_pins | `circuits/bgr_pins.spice` | two inverters on VQ for each trim pin, so the core's switches see VQ and the code keeps its polarity |
| bgr_buffer | `circuits/bgr_buffer.spice` | NMOS source follower for VREF2, a matched replica follower for VREF2R with VTEST on its gate, and test sinks switched by VTEST; the followers' drains reach VDD through cascodes gated by VQ |

The PTAT generator and the duplicator are regular finger arrays, typed out by
`circuits/type_core.py`; edit the script, not its output. The other circuit files are written by hand.

## Sign-off

The project needs `signoff` (the project's sign-off command, 1.6c here), ngspice 45 and the sky130A kit
under `$PDK_ROOT`. `signoff run` judges each configuration in `signoff/`: `bgr.toml` (kind models, the
whole reference and every row of the specification) and `bgr_core.toml` (kind analog, the core cell with
its drawn layout). Besides ngspice and the kit, the runs use Magic, Netgen and KLayout (the layout
script needs the `klayout` Python module) and Icarus Verilog for the model. The last line of a run is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its reason.

The test command is

    make check

which checks that the typed-out netlists are current, runs the unit tests of the scripts, the check of
the kit's rule diff/tap.22 on the drawn core and the model's testbench in Icarus, draws the core, runs
`signoff run` on both configurations and prints `signoff/pending`. CI runs it through `.ci/run`.
The reference at typical, with its core drawn and extracted, is run with

    make typical

which draws the core (`make layout`), runs the `vref` bench at tt_3v6_27c and prints VREF1, VREF2 and
the supply current. While designing, one bench at one corner is run with
`signoff sim signoff/bgr.toml BENCH --corner tt_3v6_27c` after `make layout`.
The slow supply transients, ramps of 100 ms and dips of 200 ms at the three corners, take 34 runs
of 0.1 to 0.24 s of circuit time and are run outside CI with `make transients`.

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, `bgr_top.spice`, the script that types out the core's finger arrays |
| `layout/` | `bgr_core.py`, which draws the core with klayout.db (`make layout` writes `build/gds/bgr_core.gds`) |
| `model/` | the real-number SystemVerilog model, its testbench and driver, the bench that fits its parameters, and the parameters of tt_3v6_27c that it wrote |
| `benches/` | ngspice decks, the trim command bench, the command bench at the running operating point for the current source's loop, the rail's loop, the noise and the PSRR sweep, the measurement script, and the junction list that the decks take from the netlist they simulate |
| `signoff/` | the configurations, the locked limits and `pending` |
| `tests/` | tests of the scripts, `cases/` written here, `fixtures/` taken from elsewhere, `faults/` planted bugs |
| `doc/` | the datasheet, design notes, the design review, and the datasheet's plots with `plots.py`, which draws them from the last `make check` and the model (`make plots`, needs matplotlib) |
