Design notes
============

The reference adds four PTAT steps to the emitter-base voltage of a pnp_05v5, VREF1 = VEB + 4 VPTAT.
Each step is the gate-voltage difference of a PMOS pair in weak inversion, and every pair sits in its
own n-well tied to its common source. The self-biased current source sets the unit current I0, about
2 nA, and every tail is a self-cascoded copy of its unit source. No resistor is used.

The figures below come from simulations of the sources of this commit with
``signoff sim signoff/bgr.toml BENCH --samples 0`` and the 50-sample mismatch run of ``vref``, unless
a line says otherwise. The sections up to the crossings were run before the core was drawn, on the
schematic with estimated wire and well loads. Since the core is drawn, ``signoff/bgr.toml`` simulates
it from its extracted layout (capacitance only) and the other blocks from their schematics with
estimated loads. The section on the layout says which figures come from that netlist.

Operating point
---------------

Taken from the ``vref`` bench after start-up, averaged over the last ms of the run, at the default code
100.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt_3v6_27c
     - ss_2v8_0c
     - ff_4v5_70c
   * - I0 of the VEB branch
     - 2.11 nA
     - 1.74 nA
     - 2.67 nA
   * - V1 = VEB
     - 0.518 V
     - 0.582 V
     - 0.413 V
   * - V2 - V1 = VPTAT
     - 193.4 mV
     - 176.3 mV
     - 221.2 mV
   * - Ib of the duplicator
     - 295 pA
     - 239 pA
     - 379 pA
   * - VREF1
     - 1.2615 V
     - 1.2607 V
     - 1.2622 V
   * - Source of the top pair (S4)
     - 1.950 V
     - 2.054 V
     - 1.805 V
   * - VREF2
     - 0.594 V
     - 0.533 V
     - 0.681 V
   * - Supply current
     - 26.7 nA
     - 22.0 nA
     - 33.8 nA

The later duplicator steps are about 5% smaller than VPTAT (184.4, 183.5 and 182.6 mV at tt). Their
50 um2 fingers and the higher drain voltage of their sinks make the difference, which is constant
over temperature and is taken up by the trim. The top tail keeps 0.75 V of headroom at ss_2v8_0c.

Current budget
--------------

.. list-table::
   :header-rows: 1

   * - Block
     - Units of I0
     - Current at tt_3v6_27c
   * - Current source and start-up
     - 3.5
     - 7.4 nA
   * - VEB branch
     - 1
     - 2.1 nA
   * - PTAT generator
     - 3 (the second pair has two, for the settling of V2)
     - 6.3 nA
   * - Voltage duplicator
     - 4
     - 8.4 nA
   * - Buffer
     - 1 (the replica and the test sinks carry nothing with VTEST at VSS)
     - 2.1 nA
   * - Quiet rail
     - 1.5 (the target branch and the pass gate's diode)
     - 3.1 nA (measured)
   * - Whole reference
     - 14
     - 33.2 nA (measured)

The two measured figures come from ``make check`` through ``.ci/run`` of commit b2da121, whose
``vref`` bench also measures the rail's own current as the current of its sink. Without the rail the
whole reference drew 26.7 nA by the same bench. A scratch copy of ``bgr_top`` with an ammeter in each
block's supply (schematic, tt_3v6_27c, after 15 ms) splits the 33.0 nA it draws into 8.6 nA for the
current source, 2.1 nA for the VEB branch, 17.2 nA for the core, 3.1 nA for the rail and 2.1 nA for
the follower from VDD, so the current source and the core draw 1.2 and 2.5 nA more than their units
of I0 in the table. In ``make check`` of commit 6896ccd the ``vref`` bench measures the buffer's sink at 0.95 to 1.07 times the current of
the VEB branch over the three corners, and VREF2R at 9 uV, 0.4 uV and 0.23 mV at tt_3v6_27c,
ss_2v8_0c and ff_4v5_70c.

With VTEST at VSS the test path costs almost nothing. In scratch runs of the ``vref`` bench on the
circuits of commit a0c0d5b (those of 6896ccd) at ff_4v5_70c, the supply current is 34.045 nA with the
replica follower, its sink and the two test sinks, and 33.992 nA with all seven devices removed, 0.16%
less; at the same corner's process with 27 C and 3.6 V it is 29.604 against 29.585 nA. The difference
is the leakage of the off devices at 70 C and the replica sink's drain at VDS near 0.

Trim
----

The first pair's ratio mirror has five diode units against one sink unit, and the code adds trim
fingers of 0.325 units each to the diode side (1, 2 and 4 for TRIM0 to TRIM2). K of the first pair
then runs from 5.0 to 7.3 and K of the whole generator, with the second pair's ratio of 8, from 40 to
58. The code spans ln K by 0.38, which is +3.7% and -5.9% of VPTAT around code 100, because code 100
lies above the middle of the count. A step moves VREF1's drift over 0 to 70 C by 1.7 to 1.9 mV,
about 20 ppm/C, and the first step is 1.4 times the last in ln K. VREF1 at 27 C runs from 1.217 V
(code 000) to 1.288 V (code 111) at tt_3v6_27c, and reaches 1.2905 V at code 111 at ff_4v5_70c.

A tester cannot reach VREF1, so the trim reads it through the buffer. The replica follower copies
the VREF2 follower and its sink, with VTEST on its gate and VREF2R on its source. The tester forces
VTEST through 1 kohm, reads VREF2 and VREF2R through inputs of 1 Gohm and 20 pF, and moves VTEST until
the two agree within 0.1 mV. VTEST is then VREF1 less the offset of the two followers. The first level
is 1.2 V, the second assumes a follower gain of 0.7, and later levels are secants. Each level is held
for 1 ms and read over its last 0.2 ms, and levels are set in steps of 10 uV. VTEST is held at its first
level from power-up, because switching the test sinks on later upsets VREF1 (see the design failures).
While VTEST is high, switches add about twenty units of sink current to each follower, so the supply
current rises to 104 to 151 nA in test. A part on which the tester finds no null within six levels
fails the test. The bench then ends there and prints only how far its last level lay from VREF1,
which fails the trim_null_error row.

The ``trim`` bench runs this procedure at each corner in one ngspice process, with ``reset`` before
each power-up and ``stop`` and ``resume`` between the levels of one power-up. The figures of this
paragraph and the next two come from ``make check`` through ``.ci/run`` in a fresh clone of commit 6896ccd (signoff 1.6c,
core extracted). A null needed at most four levels. VTEST at the null lies within 0.05 to 0.13 mV of
VREF1 at the three corners. The bench picks code 100 at the three corners, with VREF1 = 1.2608 to
1.2627 V and 6.7 to 7.9 ppm/C. At tt_3v6_27c the drift of the reading is -0.74 mV with TRIM2 set,
+2.86 mV with TRIM1 added and +0.96 mV with TRIM0 added. The bench also prints, at each decision, the
drift of the reading less the drift of VREF1 between the same two nulls: ``signoff sim
signoff/bgr.toml trim --samples 0`` on commit 091a95f gives -0.105 to +0.071 mV over the three corners and
three decisions, against a smallest drift of 0.52 mV, and the same codes and figures as the run of
6896ccd.

The ``trim_leakage`` bench repeats the search with 1 nA of pad leakage from each pin to VSS at 70 C,
equal on both pins and 25% larger on either one. Equal leakage leaves the readings unchanged within
10 uV. The unequal cases move the hot reading by 0.31 to 0.37 mV, against a smallest drift of 0.52 mV
(TRIM2 at ff_4v5_70c), and the code stays 100 at the three corners in every case. With ten units of
test current the same shift was 0.57 mV at tt_3v6_27c in a scratch run (see the design failures).

On the 50 mismatch samples at tt_3v6_27c the search picks code 011 twelve times, 100 32 times and
101 six times. After trim VREF1 at 27 C lies within 1.2325 to 1.2860 V and the temperature coefficient
within 2.0 to 26.1 ppm/C. The mismatch of the two followers moves VTEST at the null away from VREF1,
and the largest distance of a sample's nulls is 0.11 to 4.56 mV, more than 1 mV on 32 of the 50
samples. This offset is nearly constant over temperature, so it cancels in the decisions, and only its
drift from 0 C to 70 C enters them. That
drift, taken as the drift of the reading less the drift of VREF1 between the same two nulls, is at
most 0.122 mV in magnitude over the samples and the three decisions, against the 0.7 mV that the
trim_drift_error_mismatch row allows (a quarter of one step's change of VREF1 over 70 C). These
figures, and the codes and ranges above, come from ``signoff sim signoff/bgr.toml trim --corner
tt_3v6_27c --samples 50 -j 2`` on commit cc23d3d (core extracted). In a scratch run of the same samples
before the last change of the buffer's sinks, both readings of bit 0 landed on the same 10 uV level in
one sample, and the rule then clears the bit, because the reading does not fall.

A tester's reading is noisy, and the ``trim_noise`` bench repeats the search against that noise. It
nulls VREF1 once at every code at 0 C and 70 C, in one ngspice process. At codes 000 and 111 and both
temperatures it then holds VTEST at its null from power-up and runs .noise of VREF2 - VREF2R at the
running operating point, seeded from the end of that transient. The output noise is integrated from
1/(600 s), the ten minutes between the cold and hot reads, to 2.5 kHz, the noise bandwidth of the
0.2 ms average, and divided by the gain from VTEST at the lowest frequency, because the tester moves
VTEST by the averaged gap over that gain. The largest of the four sigmas is added to every reading as
a seeded Gaussian error, the search is repeated in Python for seeds 0 to 199, and VREF1 is swept over
0 to 70 C at each code that a seed chose.

In ``signoff sim signoff/bgr.toml trim_noise --corner tt_3v6_27c,ss_2v8_0c,ff_4v5_70c --samples 0 -j 2``
on commit ec3527f (core extracted) the sigma of a reading is 0.46 to 0.60 mV over the four states, and
the largest is 0.590 mV at tt_3v6_27c, 0.597 mV at ss_2v8_0c and 0.579 mV at ff_4v5_70c. The noiseless
readings give code 100 at every corner, as the ``trim`` bench does. Because the drift with TRIM2 set is
only -0.52 to -0.74 mV, the seeds spread over codes 011, 100 and 101 at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma of a reading
     - Seeds on 011 / 100 / 101
     - Worst TC after trim
   * - tt_3v6_27c
     - 0.590 mV
     - 42 / 140 / 18
     - 34.9 ppm/C
   * - ss_2v8_0c
     - 0.597 mV
     - 49 / 141 / 10
     - 32.6 ppm/C
   * - ff_4v5_70c
     - 0.579 mV
     - 60 / 131 / 9
     - 34.9 ppm/C

The worst coefficient falls at code 011 at each corner and meets both the 120 ppm/C row and the
60 ppm/C stretch row. The bench took 105 to 116 s a corner, with two corners running at a time.

Mismatch
--------

The 50-sample mismatch run of ``vref`` at tt_3v6_27c gives sigma/mean = 0.84% for VREF1 before trim,
with samples from 1.237 to 1.282 V, all at the default code. With the core extracted the same run
gives 0.94%. The kit's mismatch model varies only the threshold, by 12 mV um for the PMOS and
8.2 mV um for the NMOS.

Leakage
-------

With gmin = 1e-15 S, VREF1 at ff_4v5_70c moves by 2 uV against a run with 1e-16 S, and by 0.92 mV with
the default 1e-12 S. The junction leakage of the kit's models is part of every run. 

Ib is the smallest current that a junction leaks into, so its margin was checked at ff_4v5_70c, in a
scratch copy of the ``vref`` run with the core extracted (circuits of commit 04d811f). The Ib diode carries 378 pA and its three mirrors 381 to 383 pA.
The drain-to-body junction current that the MOS model reports is 0.396 pA for each of the four
devices, and a separate device of the same size with its gate at VSS and its drain at the running
voltages draws 0.404 pA, junction and channel together. Ib is therefore about 940 times the leakage
of one device. The kit's separate p-well diode model gives 2.37 pA for the same area and perimeter,
and even that leaves a margin of 160. The leakage of the weak fingers' drains on NG into their well
was not simulated on its own.

Start-up and settling
---------------------

The current source is kicked, the core is held. At power-up the MIM capacitor XCS (1.5 pF) couples SU
up with the supply, and XS0 pushes current into NB. XS1 empties SU with a copy of about 0.57 I0 taken
from the PMOS side through SD, so the kick lasts until the loop has carried a fixed charge of its own.
Once the loop runs, H stands at VDD, because its PMOS unit outweighs the half unit that NB sinks from
it, and XSH shorts SU to VSS through the diode XSHD. That hold is static: a supply step with the loop
running finds SU shorted and fires no kick. On the steps of the ``supply_step`` bench SU stays at VSS
when the supply rises and goes 0.28 V below it when the supply falls. On a dip H follows the supply down. XSHD lifts the hold's threshold to about two
gate-source voltages, so that after a dip to 1 V, where the loop still runs weakly and H sits at the
supply, the return kicks the loop again. XCR (1 pF) lets R, the n-well of the degenerated pair, follow
a fast ramp. Without it R lagged the supply and NB stood 0.75 V above R on a 1 us ramp.

The core carries no kick from the supply. Its slowest node is NG, the gate of the Ib mirror, whose
840 um2 of gates only Ib (240 to 380 pA) charges. Until NG is up, the outputs V3, V4 and VREF1 are
pulled down by too little current and float up towards their tails. The comparator XSTP and XSTN holds
them at VSS instead. ST is lifted by one unit of I0 and pulled down by XSTN, which copies NG's diode
with a width ratio of 20. While Ib is below about I0 / 20, ST is high and XCL3, XCL4 and XCLR hold V3,
V4 and VREF1 at VSS, and XKBP pushes one unit into NBD, which pulls V2 down from its overshoot so that
Ib reaches NG early. When Ib passes the threshold, ST falls, NBD settles from above, V2 and Ib from
below, and the outputs rise from below to their final values. At the operating point Ib is 0.12 to
0.17 I0 and ST stays within 0.06 V of VSS in scratch runs at the three corners. XSTN is short, so it copies less than its width ratio. A
12 um device held VREF1 at VSS for good at ss, 10 C, 4.5 V and code 111 (the ``model`` bench's
held-out point in the CI run of commit b805389 read 0.15 mV against 1.288 V), 14 um was the narrowest
that let go at ss_2v8_0c, 4.5 V and code 111 in scratch runs, and 20 um leaves a margin of about 1.4. XKBC takes the channel charge that XKBN dumps on kb when ST falls, which
otherwise left kb 0.48 V below VSS.

The hold and the comparator of H carry current while the loop runs: one unit through XSTP, sunk by
XSTN, and half a unit through XHN. The supply current at tt_3v6_27c rose from 26.7 to 30.6 nA.

The figures below are the worst over the three corners of the CI run of commit
33d94be (``make check`` through ``.ci/run`` in a fresh clone, core extracted), against those of the
earlier start-up with injectors from VDD into NA, NBD and NG (the ``startup``, ``brownout`` and
``supply_step`` benches on commit 36a1fdd, core extracted). Settle times count from the top of the
ramp, return or step.

.. list-table::
   :header-rows: 1

   * - Case
     - Injectors from VDD
     - Hold and static kick
   * - Overshoot, 1 us ramp to 3.6 V at tt_3v6_27c
     - 90.4%
     - 0.0%
   * - Overshoot, ramps of 1 us, 10 us and 1 ms to the corner supply
     - 158.1% (ff_4v5_70c, 1 us)
     - 0.59% (ff_4v5_70c, 1 ms)
   * - Overshoot, the same ramps to 4.5 V
     - 152.3% (tt_3v6_27c, 1 us)
     - 2.89% (ss_2v8_0c, 1 us)
   * - Settle after the top, corner supply and 4.5 V
     - 1.84 ms
     - 3.63 ms (ss_2v8_0c, 1 us to 4.5 V)
   * - Locked startup row, 10 us and 1 ms to 2.8 V, from the start of the ramp
     - 2.77 ms (commit 6aaf987)
     - 4.31 ms (ss_2v8_0c, 1 ms)
   * - The same at codes 000 and 111
     - 2.79 ms (commit 6aaf987)
     - 4.63 ms (ss_2v8_0c, 1 ms, 111)
   * - Largest forward junction on ramps
     - 0.913 V (NBD against SB)
     - 0.402 V (ss_2v8_0c, 1 us to 4.5 V, B4 against R)
   * - Peak supply current, 1 us ramp to 4.5 V
     - 299 uA (tt_3v6_27c)
     - 168 uA (ss_2v8_0c)
   * - Overshoot after 5 ms dips, returns of 10 us and 10 ms
     - 63.8%
     - 23.4% (ff_4v5_70c, dip to 2.5 V, 10 us)
   * - Settle after the top of the return
     - 4.33 ms
     - 6.52 ms (ss_2v8_0c, dip to 1.0 V, 10 ms)
   * - Largest forward junction on the fall of a dip (stated)
     - 0.79 V
     - 0.662 V (ss_2v8_0c, dip to 0 V, S1 against VDD)

On the ramps the hold meets the overshoot and settle rows at every corner, with the locked startup
row at 4.31 ms against 5 ms. What is left is a forward junction on the fastest ramps and the returns
and steps with the loop running. On the 1 us ramp the kick drives the tails into strong inversion for
about a microsecond. SB, the well of the second pair, rises faster than SA and couples VM above its own
well through the gate of XPB1 (0.394 V at ff_4v5_70c), and on the ramp to 4.5 V the inner node B4 of
the degenerated pair rises above R (0.402 V at ss_2v8_0c). The 1 ms ramps stay below 0.25 V. After a
dip to 0 V R is left up to 0.51 V above the supply when the return begins, because XCR pulls it down
with the supply and only its junction discharges it. A 10 ms return from 1.0 V at ss_2v8_0c takes
6.5 ms, because the loop runs weakly through the dip and neither the kick nor the hold acts on the slow
return, and returns over 10 us are supply steps with the loop running (see Supply steps).

Three further changes were tried on uncommitted copies of the circuits of commit 36eb599 and later, in
scratch decks of the schematic and in ``signoff sim`` runs with the core extracted, at the three
corners on 1 us, 10 us and 1 ms ramps:

- Two PMOS capacitors from VM to SA (200 um2) lowered the VM junction to 0.17 to 0.44 V but slowed the
  1 ms ramp at ss_2v8_0c to 5.5 to 5.9 ms.
- One unit pushed into NA while the hold lasts settled the 1 ms ramp at ss_2v8_0c in 2.96 ms, but left
  0.26 to 0.59 V on VM, put the switch's drain 0.59 V below VSS, and overshot by 17% at tt_3v6_27c.
- NG's four mirror devices at 5 um x 10 um (200 um2 instead of 800 um2) settled the same ramp in 2.97
  ms (core extracted), but the short comparator then held VREF1 at VSS at ss_2v8_0c and 4.5 V. Shortening only the three
  copies moved VREF1 by 21 mV and the trimmed temperature coefficient to 239 to 263 ppm/C, because the
  copies at 10 um carry more than NG's diode at 20 um, and more so when hot.

A capacitor on ST, and kicks into NG gated by ST or by SU, with and without a separate weak finger to
sense Ib, overshot by 18 to 161% on some ramp in the same scratch runs.

Slow supply transients
----------------------

``make transients`` runs 100 ms ramps to 2.8, 3.6 and 4.5 V and 200 ms dips to 0, 1.0, 1.8 and 2.5 V
with returns over 10 us and 10 ms at the three corners, and the 200 ms dip to 1.0 V with a 10 ms return
at ss_2v8_0c_low_rc. The figures come from ``make transients`` on the circuits of commit b2da121 (core
extracted, 5.2 minutes on 8 cores), with the brown-out deck printing twelve digits, because at eight
the time points of the 200 ms dips to 0 V at ff_4v5_70c repeated at the return and the measurement
refused the traces.

The 100 ms ramps meet every row: VREF1 is within 1% before the top of the ramp, 41 to 75 ms after its
start, it rises above its final value by at most 0.0033%, and no junction is forward-biased by more than
0.208 V. The 200 ms dips miss two rows. The dip to 1.0 V with a 10 ms return takes 7.29 ms from the top
of the return at ss_2v8_0c and 7.43 ms at ss_2v8_0c_low_rc, against 5 ms, and overshoots by 6.8% at
tt_3v6_27c. The 10 us returns from 1.8 and 2.5 V, which overshot by 4.9 to 23.4% before the rail,
now overshoot by 2.8% at most, and the largest forward junction on a return is 0.290 V (from 0 V at
ff_4v5_70c) against 0.42 V before. On the falls the largest forward junction is 0.461 V. Before the
rail (``make transients`` in the clone of commit 33d94be) the same dip took 7.72 and 7.93 ms and
overshot by 29.8%. These rows are listed in ``signoff/pending``.

Supply steps
------------

The ``supply_step`` bench steps the supply by 0.5 and 1.7 V in 10 us, up and down within 2.8 to 4.5 V,
12 ms after power-up. Before the rail, the kick stayed off on every step, but the reference moved. On a step up PB lags
the supply by about 39 mV for 0.5 V (tt_3v6_27c, scratch run), so every tail carries about three times
its current until the loop catches up, VEB rises, and the pairs' diodes lag. VREF1 moves by 7.8 to
8.6% on 0.5 V steps and by 25.8 to 27.6% on 1.7 V steps down and at ff up, and is back within 1% after
0.59 to 3.0 ms (CI run of commit 33d94be). On a 1.7 V step up at tt_3v6_27c and ss_2v8_0c the boost of
I0 outruns Ib long enough to set the hold, and VREF1 falls to VSS for 2 to 3 ms. The largest forward
junction on a step is SU below VSS on a falling step, 0.284 V.

Three attempts at the step rows were recorded. Holding the kick statically (the design above) removed
the re-fired kick, and the 0.5 V step up at tt_3v6_27c still moved VREF1 by 11.4% in a scratch run. A
2 pF MIM capacitor from PB to VDD brought that to 6.8% and the 0.5 V step down from 16.5% to 8.3%, but
lengthened the current source's slow mode to 0.80 ms at ss_2v8_0c against 0.83 ms, and was removed. A
latch on ST that keeps the hold released held the 1.7 V step up to 35% instead of 100%, but latched
the hold on after the initial ramp of the dip decks and kept VREF1 at VSS, and a capacitor on ST left
the hold set on the same step while slowing the ramps. The quiet rail, which now feeds the current
source and the core, met the rows: VREF1 moves by 0.29% on 0.5 V steps and 1.04% on 1.7 V steps and
is back within 1% after 0.04 ms at most, the kick stays off, and the largest forward junction on a
step is 0.045 V (CI run of commit b2da121, Quiet rail).

Crossings and brown-out
-----------------------

``make crossings`` runs the ``vref``, ``startup`` and ``trim`` benches of ``benches/crossings.toml``
at five crossings of the specification's ranges: ss at 0 C and 4.5 V (ss_4v5_0c), ff at 70 C and
2.8 V (ff_2v8_70c), and ff, tt and ss at 0 C and 2.8 V with low-resistance, low-capacitance passives
(ff_2v8_0c_low_rc, tt_2v8_0c_low_rc, ss_2v8_0c_low_rc). It simulates the core from its extracted
layout, as ``signoff/bgr.toml`` does. The figures come from ``make crossings`` on the circuits of commit
b2da121, with the rail, run once. The startup bench runs there at codes 000, 100 and 111 on ramps of
10 us and 1 ms to 2.8 V (4.47 ms at most, ss_2v8_0c_low_rc on the 1 ms ramp at code 111), and every
row held. The table gives code 100:

.. list-table::
   :header-rows: 1

   * - Crossing
     - VREF1, code 100
     - VQ, VDD - VQ, VQ - S4
     - Settle, 10 us / 1 ms
     - Trim code
     - VREF1 trimmed
     - TC trimmed
   * - ss_4v5_0c
     - 1.2608 V
     - 2.406 V, 2.094 V, 0.352 V
     - 2.16 / 4.09 ms
     - 100
     - 1.2606 V
     - 7.4 ppm/C
   * - ff_2v8_70c
     - 1.2606 V
     - 2.300 V, 0.500 V, 0.498 V
     - 1.62 / 2.20 ms
     - 100
     - 1.2610 V
     - 8.7 ppm/C
   * - ff_2v8_0c_low_rc
     - 1.2613 V
     - 2.335 V, 0.465 V, 0.352 V
     - 1.70 / 3.21 ms
     - 100
     - 1.2610 V
     - 8.7 ppm/C
   * - tt_2v8_0c_low_rc
     - 1.2579 V
     - 2.349 V, 0.451 V, 0.333 V
     - 1.92 / 3.64 ms
     - 101
     - 1.2667 V
     - 1.5 ppm/C
   * - ss_2v8_0c_low_rc
     - 1.2540 V
     - 2.361 V, 0.439 V, 0.314 V
     - 2.26 / 4.14 ms
     - 101
     - 1.2625 V
     - 7.8 ppm/C

The rail holds at every crossing. VDD - VQ is at least 0.439 V at 2.8 V and VQ - S4 at least 0.314 V,
against 0.3 V and 0.2 V. Without the rail (``make crossings`` of commit a0c0d5b) the 1 ms ramps settled
within 2.77 ms and every crossing but ss_2v8_0c_low_rc kept code 100. With the rail the 1 ms ramps
take up to 1.5 ms longer, and tt_2v8_0c_low_rc now also picks code 101.

The trim bench sweeps its own temperatures, so its figures at ff_2v8_0c_low_rc equal those at
ff_2v8_70c. The low-resistance, low-capacitance passives lower VREF1 at code 100 by 6.8 mV at ss
against ss_2v8_0c, and the trim then picks code 101. Scratch copies of the ``vref`` run at ss and 0 C
(circuits of commit 04d811f) traced it to the pnp alone. The VEB falls by 7.19 mV, while the four PTAT
steps rise by 0.08 to 0.12 mV each and the supply current and the VEB branch's current move by 0.001%.
Swapping only the resistor corner's parameter file gives the whole shift, swapping only the
capacitor corner's files gives none, and the low corner with only sw_rdp held at its high value
gives none either. The kit divides the pnp's saturation current by sw_func_rdp, so going from the
high to the low resistor corner raises IS by 37% and lowers VEB by VT ln(228/166), 7.5 mV at 0 C.
This is the pnp's own process spread, which the trim takes out, and no step or current of the
circuit depends on the resistor or capacitor corner.

``make brownout`` dips the supply after the reference has settled, down in 10 us and back over 10 us
or 1 ms, with the core extracted. It holds dips to 0, 0.5, 1.0 and 1.5 V for 1 ms at the three corners
and the five crossings (64 cases), and dips to 1.8, 2.0, 2.2 and 2.5 V for 5 ms at ss_2v8_0c and
ss_2v8_0c_low_rc (16 cases), shallow dips that may not fire the start-up again. It also holds dips
to 1.2, 1.3, 1.4 and 1.5 V for 20 ms at the same two corners and at codes 000, 100 and 111 (48 cases),
which the loop survives at a starved level. The deck runs 24 ms past the hold. Each case prints the
time from the start of the return until VREF1 stays within 1% of its final value, and until the
supply current stays within 5% of its final value. The supply current is judged by its means over
windows of 0.1 ms, because the 10 ohm feed and the loads ring from one time step to the next by more
than the band. Six rows of ``benches/crossings.toml`` hold both times to 5 ms. From ``make brownout``
on the circuits of commit 6aaf987, which are those of commit 6896ccd (the rows of 1 ms and 5 ms dips
gave the same figures as in ``make brownout`` of commit a0c0d5b):

.. list-table::
   :header-rows: 1

   * - Dips
     - VREF1 back within 1%
     - Supply current back within 5%
   * - 0 to 1.5 V for 1 ms, three corners and five crossings
     - 1.10 to 2.77 ms (ss_2v8_0c, dip to 0 V, 1 ms return)
     - 1.0 to 3.3 ms (ss_2v8_0c, dip to 1.0 V, 1 ms return)
   * - 1.8 to 2.5 V for 5 ms, ss_2v8_0c and ss_2v8_0c_low_rc
     - 0 to 2.21 ms (dip to 1.8 V, 10 us return)
     - 0 to 2.2 ms (dip to 1.8 V, 1 ms return)
   * - 1.2 to 1.5 V for 20 ms, ss_2v8_0c and ss_2v8_0c_low_rc, codes 000, 100 and 111
     - 2.50 to 4.15 ms (ss_2v8_0c_low_rc, dip to 1.2 V, 1 ms return, code 111)
     - 1.9 to 3.6 ms (ss_2v8_0c_low_rc, dip to 1.2 V, 1 ms return)

No case stayed off, and the shallow dips left no stuck state: the loop at 1.8 V still carries current,
and it comes back with the supply. The dip to 1.0 V with a 1 ms return at ss_2v8_0c_low_rc, which took
5.47 ms with a start-up capacitor of 1 pF, now takes 2.13 ms (see the design failures). A return from
0 V over 1 ms is a supply ramp of 1 ms to 2.8 V, and takes as long as the startup row. The long dips
are the slowest cases. During them the loop keeps running with Ib low, so on the return the tails
lift every output above its final value (VREF1 to about 1.7 V) and Ib alone pulls it back, which is
why a filter capacitor on VREF1 was withdrawn (see the design failures).

Steps of the supply after start-up, 0.9, 1.2 and 1.7 V up in 1 us from 2.8 V, were run in scratch
decks at ff_2v8_70c, tt_3v6_27c, ss_2v8_0c and ss_2v8_0c_low_rc, with the core extracted and the
circuits of commit 6896ccd. VREF1 leaves the 1% band on every step, peaks at 1.56 to 1.85 V, and is
back within 1% of its value at the new supply after 0.74 to 2.58 ms, the slowest being the 1.2 V step
at ss_2v8_0c; the supply current is back within 5% after 2.3 ms at most. With the start-up capacitor of
1 pF the same runs gave 1.32 to 2.92 ms. The 1.7 V step couples SU up far enough to fire the kick
again.

Layout
------

The core is drawn by ``layout/bgr_core.py`` with klayout.db (``make layout`` writes
``build/gds/bgr_core.gds``). The script draws every device as unit fingers in loops and routes the
cell with a router of its own, the Router class in the same script: it places a vertical met3 spine for
each net that joins blocks, each channel then assigns a met2 track to every net in it, and met4 straps
join spines of blocks that do not overlap in x. No outside router or generator library is used.

The first pair of the PTAT generator is split into 5 um fingers in the order A B B A, the second pair
and the first duplicator stage are rows with the strong finger in the middle of the weak ones, and
each of these rows has a dummy at both ends. Stages 2 to 4 sit in three wells drawn alike. Each pair
has its own n-well whose n-tap ring is its common source, the tails share one n-well at VDD, and the
NMOS mirror is one interdigitated row of 13 fingers with two dummies. The trim strings, switches and
start-up devices sit in a second NMOS row, and a p-tap bar between the two rows keeps the latch-up
distances. One thick-oxide marker covers the cell and reaches 0.18 um past every diffusion and tap,
as the kit's rule diff/tap.22 asks; the cell's boundary is the marker's edge, and the ports are
labelled on met3 at that edge.
Two details differ from the plan: the tails' cascodes are a second row in the tail well rather than
part of the common-centroid row, and the trim strings are not in the mirror row.

The cell is 146.58 um x 141.66 um, 0.0208 mm2 by signoff's area figure in the CI run of commit
d659cc5 (2026-12-26), against the 0.015 mm2 that the plan aims at. The gate area alone is about 9750 um2, and the 2 um spacing between the seven
high-voltage wells takes much of the rest.

The DRC that signoff runs on the core does not report the kit's rule diff/tap.22, the thick-oxide
marker's enclosure of diffusion and tap by 0.18 um. ``tests/test_layout.py``, part of ``make check``,
draws the core afresh and checks that rule with klayout.db. It finds no edge closer than 0.18 um on
the drawn core, and on a copy with the planted bug of ``tests/faults/hvi_on_footprint.patch`` (the
marker on the blocks' footprint) it finds the three edges of the NMOS block's p-tap ring at the left,
the bottom and the right.

In the CI run of commit d659cc5, ``signoff run signoff/bgr_core.toml`` passed DRC (the kit's KLayout deck and
Magic's full rules), LVS (Netgen matched 70 devices, parallel fingers merged, and 8 ports) and
extraction, with 2.08 pF of wiring in all. With the core extracted, VREF1 at code 100 is 1.2614 V at
tt_3v6_27c, 1.2608 V at ss_2v8_0c and 1.2606 V at ff_4v5_70c. The extracted loads, from an earlier
extraction whose loads were not read again in that run, exceed the estimates on several nets:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted
     - Estimate
   * - NA
     - 160 fF
     - 20 fF
   * - V2
     - 123 fF
     - 20 fF
   * - NG
     - 90 fF
     - 30 fF
   * - V3
     - 80 fF
     - 10 fF
   * - SB
     - 225 fF
     - 160 fF
   * - S1
     - 384 fF
     - 360 fF
   * - S2 to S4
     - about 140 fF
     - 110 fF

The start-up row at ss_2v8_0c settled in 2.48 ms on the 1 ms ramp with the core extracted when it was
first drawn, as on the schematic; with the start-up capacitor of 1.5 pF it takes 2.77 ms.

Model
-----

``model/bgr_model.sv`` computes VREF1 = VEB(T) + 4 VPTAT(T, code) (1 + e + t) + kline (VDD - Vc), with
VPTAT = n(T) (kT/q) ln K(code) and K(code) = 8 (5 + u code). VEB, n and e are quadratic or linear in
temperature around 35 C, t is a term in ln K against code 100, and u is fitted (0.30 to 0.31 against
the drawn 0.325). Vc is the supply at which the corner was characterised. In the application VREF2 =
VREF1 + shift(T) + (g - 1) (VREF1 - VREF1 at code 100), where g is the follower's gain, because the
follower does not carry VREF1's change with the code into VREF2 whole. With VTEST above half of VREF1
the model is in test mode: the shift and the gain take their test values, and VREF2R = VREF2 + g (VTEST
- VREF1 - d), where d is the null offset, and never below 0 V. The outputs stay at 0 until the start-up
time after VDD has passed the start supply, and go back to 0 below the lower stop supply.

The ``model`` bench (``model/characterise.py``) runs once a corner in one ngspice process. It takes
V1, V2 - V1, VREF1 and VREF2 from the blocks at 0, 35 and 70 C and at codes 000 and 111, VREF1 at a
second supply for kline, the test shift, gain and null offset from power-ups in test mode at two
levels of VTEST 4 mV apart, and the start and stop supplies and the start-up time from ramps. It
writes the parameter file and runs the model in Icarus at points that the fit did not use: every code
at 2.8 and 4.5 V, once below and once above 35 C (10 and 60 C, or 25 and 45 C), 32 points, 16 of them
also in test mode near the null. The model_agreement row holds the largest VREF1 error over those points.
The start and stop supplies are where VREF1 passes half its level at 2.8 V on a ramp of 10 ms up and
down, so the start supply includes the start-up's own delay on that ramp. From ``make check`` through
``.ci/run`` of commit b2da121, with the core extracted:

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF1 error
     - VREF2 error
     - VREF2R error in test
     - Start / stop supply
     - Start-up time
   * - tt_3v6_27c
     - 1.02 mV
     - 0.65 mV
     - 0.07 mV
     - 2.267 / 1.333 V
     - 1.81 ms
   * - ss_2v8_0c
     - 0.86 mV
     - 0.52 mV
     - 0.08 mV
     - 2.731 / 1.434 V
     - 2.16 ms
   * - ff_4v5_70c
     - 1.28 mV
     - 0.85 mV
     - 0.07 mV
     - 1.773 / 1.186 V
     - 1.62 ms

Before the rail the bench took the supplies where the supply current passes 10 nA, and gave 1.323 /
1.200 V at tt_3v6_27c (``make check`` of commit 6896ccd).

At its own fit points the model lies within 0.59 to 0.64 mV of the transistors, a figure that no row
holds. The held-out error has three parts of up to about 1 mV each, found while the bench was written:
kline is linear, and VREF1 at 2.8 V lies about 0.9 mV above the line through 3.6 and 4.5 V at
tt_3v6_27c; the end codes lie about 0.6 mV high against the single term in ln K; and the codes are
fitted at 35 C only, so code 111 at 60 C lands 0.5 to 1.3 mV high. With the replica off the
transistors hold VREF2R at 0.05 to 0.13 mV, where the model gives 0. The bench takes about two
minutes of CPU time a corner. ``make model-test`` runs the model's own testbench with the parameters
of tt_3v6_27c, which ramps the supply to exactly 2.8 V and checks the test mode, and prints BENCH PASS.
The model does not follow VREF1's fall with the supply below about 2 V.

Line regulation
---------------

With the core extracted, line regulation from 2.8 to 4.5 V at 27 C is 0.067 to 0.072 %/V over the
three corners (``line``).

The current source's loop
-------------------------

The ``loop`` bench takes every node voltage at the end of a 15 ms transient as a .nodeset, breaks the
loop at the gates of the four NMOS mirrors that the NB diode drives (XNA1 and XNA2 into the PB diode,
XNC1 and XNC2 into the resistor's gate diode), drives those gates from a source at the running NB with
an ac signal, and keeps copies of the four mirrors on NB so that the diode sees its usual load. The
operating point is accepted only if its supply current lies within 2% of the transient's and VREF1 and
NB within 1 mV, because an .op of a self-biased loop can land in its zero-current state. L is v(NB)
over the drive. It prints L, the gain 1/(1 - L) that the loop applies to any disturbance of I0, the
largest value of that gain from 0.01 Hz to 1 MHz, the phase of L, the frequency at which the magnitude of L has
fallen by 3 dB (interpolated between the points of its grid), and, for comparison only, the time
constant that a single open-loop pole would give the slow mode, 1/(1 - L) divided by that corner in
rad/s. The supply carries no ac signal in this run, so L holds no path from the supply. From ``make
check`` of commit 6aaf987, at the circuits of commit 04d811f, which this section leaves unchanged:

.. list-table::
   :header-rows: 1

   * - Corner
     - L
     - 1/(1 - L)
     - Open-loop corner
     - Single-pole slow mode
   * - tt_3v6_27c
     - 0.830
     - 5.89
     - 2.44 kHz
     - 0.38 ms
   * - ss_2v8_0c
     - 0.839
     - 6.20
     - 2.13 kHz
     - 0.46 ms
   * - ff_4v5_70c
     - 0.819
     - 5.54
     - 2.86 kHz
     - 0.31 ms

The phase of L is 0 at low frequency, as for positive feedback, and the magnitude of 1/(1 - L) never rises above its
low-frequency value, so the loop has no resonance. An injection of current into NB, compared with and
without the loop closed, gave the same 1/(1 - L) within 0.1% up to 1 kHz and within 3% at 10 kHz
(scratch run at ss_2v8_0c). The first version of the bench took the corner as the first point of its
grid below -3 dB, up to 12% high, and drove the supply with the same ac signal as the break, which
moved L by less than 1e-4 at low frequency but falsified it above about 5 kHz.

The slow mode itself is measured in the time domain, because the open loop has more than one pole.
The bench's settle run continues past its window, a current of 1.25 pA is stepped into NB at 15.1 ms
with a 1 us edge, and the run ends at 22 ms. The drain current of XNA1 stands for the loop current.
Its level before the step and its settled level are the means over the 0.5 ms before the step and
the last 0.5 ms of the run, and the two halves of each window must agree to within 0.1% of the change.
The change must lie between 0.2% and 1% of the loop current, so that the loop stays linear. The time
constant is the slope of a least-squares line through the logarithm of the remaining share of the
change, weighted by the time each sample stands for, from where that share first falls below 50% to
where it first falls below 10%. The fit must leave an RMS residual below 1%. The line is then checked
against the later tail down to a share of 2%, which the fit never saw, and the largest error there
(``loop_holdout_pct``, in percent of the change) must stay below 0.2%. The end window must also lie
at least eight time constants after the step. A trace that fails any of these checks fails the bench,
which then prints no figure. The loop_slow_mode row judges this fitted figure (``loop_tau_ms``). From
``signoff sim signoff/bgr.toml loop --corner CORNER --samples 0 -j 1`` at commit 46d00df:

.. list-table::
   :header-rows: 1

   * - Corner
     - Change of the loop current
     - Slow mode
     - Fit RMS residual
     - Held-out error
   * - tt_3v6_27c
     - 0.35%
     - 0.576 ms
     - 0.03%
     - 0.06%
   * - ss_2v8_0c
     - 0.45%
     - 0.693 ms
     - 0.09%
     - 0.06%
   * - ff_4v5_70c
     - 0.26%
     - 0.465 ms
     - 0.04%
     - 0.05%

The measured slow mode is 1.50 to 1.51 times the single-pole figure at every corner. It shortens
slightly as the step grows. At ss_2v8_0c a step of 2.5 pA gave 0.685 ms (same command at commit 3ff7544), and
steps of 0.625 pA and 5 pA gave 0.691 and 0.673 ms (scratch runs with the step edited at that commit),
so the 1.25 pA step lies within 0.3% of the smallest one.

Two rows hold the loop at every corner, and both bounds come from the start-up budget. VREF1 moves by
about 38 mV for an e-fold change of I0 (the core's response to an error of PB at low frequency is
1.05 V/V, and I0 changes by 1/(n VT) = 1/36 mV per volt of that error), so VREF1 is within 1% once I0
is within a third of an e-fold of its final value. Half of the 5 ms of the startup row is left to the
loop's slow mode for three time constants, a 20-fold reduction of its error, which brings even a kick
that leaves I0 a factor of two off well inside that band. The loop_slow_mode row therefore holds the
slow mode's time constant to 0.83 ms, and the measured 0.47 to 0.70 ms meets it (CI run of commit
33d94be, with H's comparator and XCR in the current source; the table above is from commit 46d00df). The
loop_amplification row was derived from the single-pole figure. With the lowest corner found, 2.13 kHz
at ss_2v8_0c, 1/(1 - L) may be at most 2 pi x 2.13 kHz x 0.83 ms = 11.1 by that figure, so the row
holds the peak over frequency to 11. Because the measured slow mode is 1.5 times longer, a loop at
that bound would, at the same ratio, have a slow mode near 1.2 ms. The bound on 1/(1 - L) therefore
does not imply the slow mode's, which only the loop_slow_mode row holds.
The line budget is looser. Today's line regulation, 0.072 %/V at 1/(1 - L) = 6.2, would reach the
limit of 0.4 %/V only at about 34 even if all of it came through the loop. If the loop is changed so
that its open-loop corner falls, the second bound must be derived again. In scratch runs at
tt_3v6_27c, a gate diode of 10 units instead of 11 gave 1/(1 - L) = 8.0, and one of 9 units gave 17.7
with a slow mode of about 3 ms and 7.5 nA of supply current, so the rows do fail when the resistor and its
gate diode come too close in width.

Supply rejection
----------------

PSRR is the ratio of a 50 mV sine on the supply to the ripple on VREF1, both from a sine fit over four
cycles of a transient with the core extracted. At 1 kHz it was 15.4 to 16.7 dB (CI run of commit
6896ccd). An ac analysis at the running operating point (.nodeset from a transient, as in the loop
bench, scratch runs at tt_3v6_27c) agreed with the fits to within 1 dB at 30 Hz, 100 Hz, 1 kHz and
10 kHz, and was used to find the path:

- With the core and the VEB branch fed from an ideal PB that follows VDD exactly, PSRR at 1 kHz is
  36.2 dB, so the core's own paths allow no more than that.
- The real PB follows VDD with an error of 2.5% of the ripple at 1 kHz (0.46% at 100 Hz), and the core
  turns an error of PB into 1.05 V/V on VREF1 at 10 Hz but 5.4 V/V at 1 kHz. An error of PB moves
  every tail current. The source of each pair follows it at once, and the next output follows its
  source through the gate-to-well capacitance of the eight weak fingers faster than its own diode,
  which carries only Ib, can hold it. The ripple therefore grows from stage to stage (V1 1.3%, V2 5%,
  V3 9%, V4 13%, VREF1 16% at 1 kHz). Making the Ib mirror four times faster did not help, so the lag
  of Ib is not the cause.
- The error of PB comes from the loop, which multiplies by 1/(1 - L) every disturbance of I0 that
  capacitance to moving nodes injects. Removing every junction and wire capacitance of the current
  source lowered the error only from 2.5% to 1.5%, and the rest is the devices' own overlap
  capacitance.
- Of the core's own paths, the overlap capacitance of the buffer's follower XF1 from VREF1 to its
  drain at VDD, the extracted wire capacitance from VDD to the pairs' sources and the drain junctions
  of the tail cascodes count about equally. Removing all three with an ideal PB gave 49.5 dB.

Three changes were tried:

1. Lower loop gain. A triode resistor of 24 units against 60 in its gate diode works further into
   strong inversion, so its drop grows with the current. L fell from 0.83 to 0.70 and 1/(1 - L) from
   5.9 to 3.4 (open-loop corner 0.79 to 0.89 kHz), line regulation improved to 0.038 to 0.042 %/V, and
   PSRR at 1 kHz rose by 4 dB at equal current (19.3 to 20.7 dB at the three corners in the transient
   bench, and 27.9 to 28.8 dB together with the VREF1 filter below). The current's temperature
   dependence changed with the inversion level, so the trim chose code 110 and VREF1 after trim rose
   from 1.262 to 1.282 V. A ``signoff run`` of that circuit failed three rows: one of the 50 mismatch
   samples gave 1.3055 V after trim (limit 1.30 V), one leakage case at ss_2v8_0c moved the code, and
   the model bench found the reference stopping at 1.356 V on the falling supply, above the 1.33 V at
   which it started. The change was withdrawn.
2. Capacitance on PB and smaller loop devices. In ac at tt, 5 pF of MIM from PB to VDD (2500 um2) added
   3.2 dB, narrowing the loop's cascodes (the NMOS cascodes from 20 to 4 um, the upper PMOS devices of
   branch b from 10 to 2.5 um) 1.3 dB at 1 kHz while losing 13 dB at 100 Hz, and a cascode on the
   follower's drain 0.3 dB (all on the circuit of attempt 1, 19.8 to 24.7 dB together). On the
   original loop, 10 pF on PB gave 22.1 dB. None was kept, because the area buys too little.
3. A filter capacitor on VREF1. MIM to VSS on VREF1 holds the last output against its source at 1 kHz.
   In ac at tt, 1, 2 and 5 pF gave 24.4, 28.1 and 34.6 dB on the circuit of attempt 1, and 2 pF on the
   original circuit gave 23.8 to 25.4 dB at the three corners in the transient bench. VREF1 charges
   from a single tail at power-up, so 2 pF took the 1 ms ramp at ss_2v8_0c from 2.77 to 3.32 ms, 5 pF
   to 5.6 ms and 10 pF to 11.1 ms, and 2 pF removed the overshoot on the 10 us ramp. It was withdrawn
   after brown-out cases with dips of 1.2 to 1.5 V held for 20 ms: the loop survives such a dip at a
   starved level, Ib lags the tails on the return, the outputs overshoot, and VREF1 comes down on Ib
   alone, which through the added capacitance takes longer. With 2 pF a dip to 1.3 V with a 1 ms
   return took 5.57 ms at ss_2v8_0c (5.89 ms at code 111), with 1 pF the worst of 48 such cases took
   5.34 ms, and without a filter 4.15 ms (scratch runs, core extracted). Those cases are now rows of
   ``make brownout``.

40 dB at 1 kHz stays out of reach in this architecture. It needs the error of PB below about 0.1% of the
ripple together with the core's own paths cut by 6 dB or more, or about 10 pF on VREF1 with a start-up
charger that fills it within the 5 ms budget and a pull-down that removes the overshoot after a starved
dip faster than Ib can. The first asks for a supply for the loop that no longer follows VDD, and a
pre-regulator has no headroom at 2.8 V, because the core needs about 2.2 V. The best figure that keeps
every row was that of the circuit as it was, 15.46 to 16.67 dB, and the quiet rail below supplies the
loop from such a supply, with 0.6 V found between the core's need at ss_2v8_0c and the lowest supply.
Before the rail, the ``psrr-sweep`` target fitted PSRR at six frequencies at the three corners
(``make psrr-sweep`` on the circuits of commit 6aaf987, core extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - 30 Hz
     - 100 Hz
     - 300 Hz
     - 1 kHz
     - 3 kHz
     - 10 kHz
   * - tt_3v6_27c
     - 56.6 dB
     - 42.3 dB
     - 27.1 dB
     - 15.8 dB
     - 11.6 dB
     - 8.2 dB
   * - ss_2v8_0c
     - 55.1 dB
     - 40.2 dB
     - 25.5 dB
     - 15.5 dB
     - 10.9 dB
     - 8.5 dB
   * - ff_4v5_70c
     - 46.9 dB
     - 42.1 dB
     - 30.3 dB
     - 16.7 dB
     - 12.4 dB
     - 7.9 dB

From 100 Hz to 1 kHz the rejection fell by 25 to 27 dB, and from 1 to 10 kHz by only 7 to 9 dB more.
At 30 Hz, ff_4v5_70c lay 8 to 10 dB below the other corners.

Quiet rail
----------

The current source, the VEB branch, the core and the trim pins run from VQ, a rail about 2.35 V high
that a low-dropout regulator holds against the cell. The followers' gates and sinks also run from VQ,
and their drains go to VDD through NMOS cascodes gated by VQ, so the test sinks and the pads' loads
never draw from the rail.

Design
~~~~~~

The pass is a pfet_g5v0d10v5 of 128 um by 4 um from VDD to VQ. Its gate PG is loaded by a
diode-connected PMOS of 4 um by 4 um on VDD, so PG follows VDD and the pass's VSG holds with ripple.
The error amplifier is folded. A target branch carries about one unit of I0 from VQ down to node X, a
sink of 1.5 units on NB pulls X down, and the half unit left over flows through the folding cascode
XFC out of PG. If VQ rises, the target carries more, less current leaves PG, PG rises and the pass
carries less. The pass carries about 20 times the diode's current, not the drawn 32, because the diode
runs at a larger VSG.

The target is built from the devices whose drops make up the core's need: ten triode units gated by
VGR, an 11-unit diode of the narrow PMOS and a copy of the PB diode. The triode units match the
current source's own triode resistor, so their drop is I0 times that resistance, which is PTAT, and it
gives VQ the slope of the core's need. A sum of diode drops alone falls about 0.3 V faster than the
need over 0 to 70 C. No part of the target depends on VREF1.

A MIM capacitor of 120 um by 120 um (about 29 pF) sits on VQ. The loop's gain falls through one at
320 to 410 Hz, so at 1 kHz most of the rejection comes from this capacitor and the loop keeps the DC
level and the load regulation.

The pass's well W is switched to the higher of VDD and VQ. XW2, from VQ to W, is gated by VDD as in a
cross-coupled pair. XW1, from VDD to W, is gated by PG instead of VQ, because with 0.3 to 0.5 V of
headroom a cross-coupled pair is off in regulation and the well floats. PG rises to VDD whenever VQ
is above its target, which is the case on a fall of the supply, and XW1 then turns off. A MIM
capacitor of 25 um by 25 um from W to VDD keeps the well on VDD for ripple above the loop's bandwidth.

The amplifier's current turns the pass on, so with no loop current the pass is off. The rail's
default is XDEF, an NMOS from PG to VSS whose gate D is kicked from VDD through a MIM capacitor of
30 um by 30 um (about 1.8 pF). At power-up D follows the supply, XDEF pulls PG down, the pass is fully
on and VQ follows VDD until I0 flows. The current source's hold node H then rises to VQ and clamps D
through XDCL, a static condition, so a supply step with the loop running does not fire the default.
XDCL is long (0.5 um by 10 um) and the kick capacitor large, so that on a fast return from a dip to
1 V, where H is left near 1 V, the kick still overcomes the clamp.

Operating point and budget
~~~~~~~~~~~~~~~~~~~~~~~~~~

In ``signoff sim signoff/bgr.toml vref --schematic --samples 0`` on the circuits of commit b2da121:

.. list-table::
   :header-rows: 1

   * - Point
     - VQ
     - VDD - VQ
     - VQ - S4
     - Rail's own current
   * - ss_2v8_0c
     - 2.361 V
     - 0.439 V
     - 0.308 V
     - 2.33 nA
   * - ss_2v8_0c at 70 C
     - 2.314 V
     - 0.486 V
     - 0.442 V
     - 3.08 nA
   * - tt_3v6_27c
     - 2.347 V
     - 1.253 V
     - 0.398 V
     - 3.07 nA
   * - tt_3v6_27c at 2.8 V
     - 2.325 V
     - 0.475 V
     - 0.376 V
     - 3.06 nA
   * - ff_4v5_70c at 2.8 V
     - 2.300 V
     - 0.500 V
     - 0.498 V
     - 4.12 nA

With VTEST at 1.3 V, where the tester holds it and the test sinks are on, VQ and the headroom are the
same to 0.1 mV while the supply current rises from 27 to 86 nA at ss_2v8_0c, which shows that the
cascodes keep the test current off the rail. The rail's own current is all that its sink carries,
3.07 nA at tt_3v6_27c against a budget of 4 nA. The whole reference draws 33.2 nA there against 36 nA.

Loop
~~~~

The ``rail_loop`` bench breaks the loop for ac only at the pass gate. The pass's gate moves to a node
that a 1e12 H inductor ties to PG at DC, so the operating point is the running one, and a 1e12 F
capacitor drives it with the test signal. A copy of the pass on PG, its drain held at the running VQ
and its well on a node of its own held at the running W, keeps PG's load. The copy's well is separate
because on W it carried the test signal from the pass's well into PG, a path at -180 degrees that hid
the loop above 10 kHz. The bench also steps the load of VQ by 2 nA. In ``signoff sim`` with the core
on its schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain
     - Unity gain
     - Phase margin
     - Gain margin
     - 2 nA load step
   * - tt_3v6_27c
     - 22.4 dB
     - 408 Hz
     - 92 degrees
     - 49.2 dB
     - 24.7 mV, 0.99 ms
   * - ss_2v8_0c
     - 20.9 dB
     - 324 Hz
     - 92 degrees
     - 49.7 dB
     - 27.9 mV, 1.24 ms
   * - ff_4v5_70c
     - 21.3 dB
     - 323 Hz
     - 96 degrees
     - 48.0 dB
     - 33.9 mV, 1.20 ms

The phase never reaches -180 degrees below 1 MHz, so the gain margin is taken where it comes closest.
With VTEST high the figures move by less than 8 Hz and 0.2 degrees. The load step settles without
ringing, and its whole change stays, the rail's DC output resistance of 12 to 17 MOhm. The DC gain is
only about 21 dB, because the target is a chain of high-impedance devices whose conductance the body
effect and the movement of VGR with VQ reduce to about 3 to 5 nS (scratch runs of the target alone).

Supply rejection with the rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An .ac at the running operating point (``psrr_ac`` in ``benches/crossings.toml``, the ``psrr-sweep``
target) found the paths one at a time on the circuit's first cut, whose PSRR at 1 kHz was 33 to 40 dB
(scratch runs at ss_2v8_0c, schematic):

- The folding cascode XFC, 40 um wide, coupled PG, which carries the full ripple, into NB through its
  overlap capacitance, and NB feeds the current source's loop. With VQ held ideal, VREF1 still moved by
  -38 dB at 1 kHz. At 4 um the same test gives -56 dB, and PSRR at 100 Hz rose from 54 to 74 dB.
- The pass's output conductance is the main path below 1 kHz, 5 nS at l = 2 um. At l = 4 um it
  halves, and the rejection of VQ at 100 Hz rose from 24 to 30 dB.
- The floating well moved with about 70% of the ripple. The capacitor from W to VDD added 3.7 dB to
  the rejection of VQ at 1 kHz, and XW1 on PG 4 dB to the PSRR of VREF1.
- At 1 kHz the loop gives little, so the capacitor on VQ sets the rest. With the pass at l = 4 um,
  20 pF gave 40.4 dB and 29 pF 42.5 dB before XW1 moved to PG, and 29 pF gives 46.5 dB after.

In ``make check`` through ``.ci/run`` of commit b2da121 (core
extracted) the transient fit gives 44.5 to 46.7 dB at 1 kHz against 15.5 to 16.7 dB without the rail.
Line regulation from 2.8 to 4.5 V is 0.0007 to 0.0009 %/V against 0.067 to 0.072 %/V, and the supply
steps that moved VREF1 by 8.6% and 100% now move it by 0.29% and 1.04%. ``make psrr-sweep`` on the
circuits of commit b2da121 (core extracted) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - 30 Hz
     - 100 Hz
     - 300 Hz
     - 1 kHz
     - 3 kHz
     - 10 kHz
     - 100 kHz
     - Least, and where
   * - tt_3v6_27c
     - 92.3 dB
     - 79.6 dB
     - 61.0 dB
     - 46.5 dB
     - 42.1 dB
     - 44.4 dB
     - 71.2 dB
     - 41.2 dB, 5.0 kHz
   * - ss_2v8_0c
     - 92.4 dB
     - 78.0 dB
     - 57.5 dB
     - 46.7 dB
     - 43.0 dB
     - 46.4 dB
     - 72.2 dB
     - 42.5 dB, 4.5 kHz
   * - ff_4v5_70c
     - 96.9 dB
     - 80.1 dB
     - 57.2 dB
     - 44.5 dB
     - 41.2 dB
     - 42.4 dB
     - 69.9 dB
     - 39.9 dB, 5.6 kHz

The rejection is least between 4.5 and 5.6 kHz, and at ff_4v5_70c it dips 0.1 dB below 40 dB there.
The row is held at 1 kHz only. VQ itself is 28 to 31 dB below the supply ripple at 1 kHz.

Noise
~~~~~

The target's devices and the pass add noise to VQ, which reaches VREF1 only through the core's
rejection of its own supply.
With the core extracted, the noise of VREF1 from 0.1 to 10 Hz is 109.3, 114.9 and 104.4 uV at
tt_3v6_27c, ss_2v8_0c and ff_4v5_70c, against 109.0, 114.7 and 102.9 uV in the same bench on the
circuits of commit 9dc9219, which have no rail: 0.3%, 0.2% and 1.4% more. Rows hold each corner to
1.1 times its figure without the rail.

Start-up, dips and steps
~~~~~~~~~~~~~~~~~~~~~~~~

Every startup row but the forward-junction rows, which were unmet before, holds in the CI run of
commit b2da121: settling within 4.09 ms at ss_2v8_0c on the 1 ms ramp and within 4.42 ms at code 111. On
1 us ramps the rail lets VQ rise with VDD through the capacitance of PG, and the junction printout
finds 0.382 V (VM against SA, ff_4v5_70c) and 0.373 V (B1 against R, ss_2v8_0c to 4.5 V), against
0.394 and 0.402 V without the rail. The supply-step deck traces VQ and D: on 1.7 V steps VQ moves
by 47 to 68 mV and D rises by at most 46 mV, far below XDEF's threshold, so the default does not fire
with the loop running.

A dip to 1.0 V that returns over 10 ms takes 7.05 ms at ss_2v8_0c against 6.52 ms without the rail,
and overshoots by 14.0% at tt_3v6_27c. The overshoot is the core's: on a supply that rises at
0.26 V/ms through 2 V its outputs run ahead of Ib, and the circuits of commit 9dc9219 overshoot the
same case by 14.4% in the same bench (schematic). The dip to 2.5 V returning over 10 us, which
overshot by 23.4% as a supply step with the loop running, now overshoots by 1.24%, and the largest
forward junction on the returns is 0.212 V against 0.514 V.

The core's start-up hold has a hazard that the rail brings closer. When the hold lets go late, about
1 ms after a 1 us ramp, V3, V4 and VREF1 rise together with Ib at its full value and overshoot. The
amount depends on the supply and on small changes to the circuit: in scratch runs of the circuits of
commit 9dc9219 with the same ramp at ss and 0 C, VREF1 peaked at 1.32 V at 2.8 V, 1.45 V at 2.45 V and
not at all at 2.5 and 2.6 V, and four variants of the rail's default, which hold the core near
2.4 V, gave 26 to 35% on that ramp at ss_2v8_0c in the startup bench (schematic). In the CI run of
commit b2da121 the largest overshoot of the startup rows is 7e-5%. A release of the hold that follows Ib
more slowly needs a change to the drawn core.

Current source's slow mode
~~~~~~~~~~~~~~~~~~~~~~~~~~

The rail slows the current source's loop. Its slow mode, fitted to a step into NB, was 0.58 ms at
tt_3v6_27c and 0.70 ms at ss_2v8_0c without the rail, and is 0.73 and 0.86 ms now (schematic),
0.857 ms at ss_2v8_0c with the core extracted, against a row of 0.83 ms. Three things were tried
(scratch runs, schematic, at ss_2v8_0c):

1. The sink of 1.5 units at the unit's l = 20 um put 300 um2 of gate on NB: 0.953 ms. At l = 10 um,
   75 um2, 0.856 ms; at l = 5 um, 0.830 ms, but VQ then fell to 2.276 V at ss_2v8_0c, below its row,
   because the short sink does not track the NB diode. l = 10 um was kept.
2. Ideal buffers between NB and the rail's sink and between VGR and the target's triode units:
   0.786 ms, and the recovery is no longer one exponential, because VQ answers the change of I0 with
   its own mode near the rail's bandwidth.
3. A VQ 300 times stiffer (8 nF) with the sink buffered: 0.81 ms. The lower supply of the current
   source is not the cause either: without the rail, the slow mode at ss is 0.695 ms at 2.4 V and
   0.697 ms at 2.8 V.

The row stands in ``signoff/pending`` with 0.857 ms. The bench's run after the step was lengthened
from 22 to 26 ms so that it can decide a slow mode up to 1.3 ms, and a recovery that one exponential
does not describe now leaves only the slow mode unprinted, not the loop's gain.

Area
~~~~

The rail is not drawn yet. Its capacitors need about 16,000 um2 of MIM (29 pF on VQ, 1.25 pF on W,
1.8 pF for the kick), about three quarters of the area of the drawn core. MIM sits above the devices, between metal 3
and metal 4, so it can cover the current source, the VEB branch and the rail itself.

Output noise
------------

The ``noise`` bench uses the same .nodeset and operating-point check as the loop bench and runs .noise
on VREF1 without KLU. The noise is an estimate from .noise. In ``make check`` of commit 6aaf987, VREF1
has 19.1 to 20.0 uV/sqrt(Hz) at 10 Hz and 7.7 to 11.5 uV/sqrt(Hz) at 1 kHz, and 103 to 115 uV rms from
0.1 to 10 Hz. The largest
contributions at 10 Hz came from the sink of the first ratio mirror, the Ib diode, the current
source's NB diode and the sink of the second ratio mirror, all long NMOS devices in weak inversion
(scratch run at tt_3v6_27c with a contribution per device). The trim switch of TRIM2, fully on at
code 100, gave no negative contribution at 10 Hz, 100 Hz or 1 kHz in that run, and its contribution
lay more than five orders of magnitude below the largest. A second scratch run at every corner found
no negative contribution either, and the switch's below 4e-22 V2/Hz against totals of 6e-12 to
2.5e-8 V2/Hz. The noise from 0.1 to 10 Hz is about the tester's null tolerance of 0.1 mV, so a tester
should average its readings. The noise_stretch row compares it with 100 uV.

Design failures
---------------

**Start-up injectors from VDD.** SU drove three NMOS followers from VDD into NA, NBD and NG, so the
kick scaled with the ramp rate. A 1 us ramp lifted VREF1 to 2.40 V at tt_3v6_27c (90%) and 3.26 V at
ff_4v5_70c, and the injectors forward-biased NBD against SB by up to 0.91 V. The core now has no kick
from the supply, and a comparator on NG holds its outputs at VSS until Ib arrives (see Start-up and
settling).

**A kick that a supply step fires again.** SU was emptied only by about 0.57 I0, so a 1.7 V step with
the loop running coupled it up and fired XS0 for 0.33 to 0.57 ms. H now shorts SU while the loop runs.
Its first version held SU through XSH alone, and then H, left at the supply after a dip to 1.0 V,
kept the return from kicking the loop, which had not recovered 8 ms after a 10 us return (scratch
run, tt_3v6_27c). XSHD lifts the threshold above the supply of such a dip.

**A hold comparator that never lets go.** XSTN of 12 um x 2 um, nominally twelve times NG's diode,
held VREF1 at VSS at ss, 10 C, 4.5 V and code 111, because the short device copies less than its
width ratio there. The ``model`` bench found it at a held-out point (CI run of commit b805389). XSTN
is now 20 um wide.

**Supply step before the start-up had settled.** The supply-step deck stepped at 8 ms, before the
slower start-up with the hold had settled at ss_2v8_0c, and its post script correctly refused the
runs. The step is now at 12 ms.

**A null gap read at the tolerance.** On one mismatch sample the gap at a level was 0.1 mV to the
seven digits of the log, and the trim script, which re-derives the tester's decisions, called the
deck's next level a step past a null. The deck had decided on the full value. A gap within 0.2 uV of
the tolerance is now taken as the deck decided it.

**Current source with an NMOS step.** The first current source took its PTAT step across an NMOS pair
with a degenerated side. That step stayed at 65 to 67 mV from 0 to 70 C, so the current fell by 42%
over the range and VREF1 at zero slope would sit above 1.30 V. The kit's 5 V NMOS has n VT nearly
constant with temperature in weak inversion. The step is now taken across a PMOS pair whose
degenerated side has its own well at the source, and it is PTAT (99 to 122 mV).

**Triode resistor as wide as its bias diode.** With the triode PMOS and its gate diode of the same
size, the loop has no solution above the leakage state and settled at 0.3 to 0.4 nA. The resistor
chain is now 8 devices against 11 in the diode, so the resistor is 1.375 times wider. The current
moves by about 25% for one device more or less in either chain.

**Duplicator stuck high for 20 ms.** The first whole run gave VREF1 = 2.99 V after 10 ms and settled
only after 20 ms. The start-up kick drove the tails to tens of nA, the rising pair wells pulled the
pair outputs up through their gate-to-well capacitance, and only Ib (0.27 nA) could pull them back.
SU now also drives three injectors in the core, which lift the ratio-mirror gates and the Ib mirror
gate while the kick lasts, so VM, V2, V3, V4 and VREF1 are held low and rise from below afterwards.
This adds the port SU to bgr_core.

**Slow settling of V2.** With a second pair of one weak finger and a ratio mirror of 8, only 0.22 nA
pulled V2 down and the 1 ms ramp at ss_2v8_0c took 6.1 ms. The second pair now has four weak fingers
against a mirror of 2, which keeps its ratio of 8, and its tail is doubled. That brought the case to
4.8 ms together with the stronger kick (XS0 of L = 1 um instead of 20 um), before the change of XS1
described below.

**Start-up that ends too early.** Runs with a stronger SU discharge (XS1 of L = 10 um or 5 um) or a
smaller start-up capacitor (0.3 or 0.5 pF) left the loop below 1 nA at 20 ms at ss_2v8_0c and tt_3v6_27c.
The loop only regenerates slowly from a small current, because its gain in weak inversion is about
the width ratio of 1.375, so the kick has to last until the current is near its final value. The
capacitor stayed at 1 pF and XS1 at one unit (the capacitor later went to 1.5 pF, see below).

**Doubled duplicator tails.** Doubling every duplicator tail made the 1 ms ramp at ss_2v8_0c slower
(10.5 ms), not faster. The current source then takes longer to pull down the heavier PB line, V1 comes
up late, and the pairs overshoot harder when they start. The tails stay at one unit.

**Kick ended by the node it kicks.** XS1 first emptied SU with its gate on NB, the node that XS0 kicks.
The kick then limited itself, so the loop had to regenerate slowly from a small current, and the
core's injectors let go before V1 was up. The 1 ms ramp took 4.8 ms at ss_2v8_0c and 8.3 ms at
ss_2v8_0c_low_rc, where the smaller start-up capacitor shortens the kick. XS1 now has its gate on V1
(10 um x 4 um), so SU stays up until the PMOS side runs, and both cases took 2.6 ms. That in turn
made the end of the kick depend on V1 against the NMOS threshold, so that at ff and 0 C the kick
ended early, and a dip to 1.0 V with a 1 ms return took 11.8 ms to recover at ss_2v8_0c. XS1 now
mirrors half the loop current, copied from PB through a diode of its own size, and the worst return
takes 4.9 ms.

**Sinks of another geometry.** Sinks of 5 um x 10 um under a 10 um x 20 um Ib diode moved VREF1 by
-36 mV at ff_4v5_70c, because the corner's threshold shift has terms in 1/L and 1/W. The sinks keep
the diode's geometry.

**Generator ratio after the settling changes.** Doubling the second pair's tail raised its step, and
the trim search then ended at code 000 at every corner with the reference still rising with
temperature. The first pair's diode side went from six to five units, which brought the search back
to code 100 at tt_3v6_27c.

**Test sinks switched on after start-up.** The first trim deck, with test sinks of ten units, powered
up with VTEST at VSS and raised it to 1.2 V at 6 ms. The switches and test sinks then coupled a step
into NB, VREF1 rose by 30 mV, fell 5 mV below its value, and was still 0.1 mV off 4 ms later, so the
null read a moving VREF1. The tester now holds VTEST at its first level from power-up. In the same
circuit a 60 mV step of the null then moved VREF1 by 0.45 mV for less than 1 ms.

**Ten units of test current.** With test sinks of ten units, 0.25 nA of leakage difference between
the pins at 70 C moved the hot reading by 0.57 mV at tt_3v6_27c, against a drift of -0.74 mV with TRIM2
set, which left little margin before a decision would turn. The test sinks now carry about twenty
units, which brought the shift to 0.31 mV.

**Equal readings.** The trim script first refused a step whose two readings were equal, as an
undecided result. On one mismatch sample both nulls of bit 0 landed on the same 10 uV level of VTEST.
A tester's decision is a comparison of two numbers, so the rule now keeps a bit only when the reading
falls and clears it otherwise, as the deck does.

**Replica sink of full size.** The replica first copied the VREF2 sink at its full size, 240 um2 of
gate on NB, and with the test sinks NB carried a third more gate than before. The dip to 1.0 V with a
1 ms return at ss_2v8_0c_low_rc then took 6.21 ms to recover, against 5.48 ms without the replica.
Removing the replica's sink alone gave 5.67 ms and removing the test sinks too gave 5.48 ms. Both
VREF2 sinks now use a quarter of that gate area, which leaves NB with less gate than before the test
path, and the case takes 5.47 ms.

**Start-up capacitor of 1 pF after a partial dip.** A dip to 1.0 V with a 1 ms return took 5.47 ms to
recover at ss_2v8_0c_low_rc, over the 5 ms that the crossing rows hold. Traces of the case show the
cause. Through the dip NB and NG, the gate lines of the NMOS mirrors, stay near 0.55 V on their own
capacitance, while PB follows the supply down. XS0 and the injectors are followers into those lines,
so on the return they conduct only once SU stands a threshold above 0.55 V, and a return of 1.8 V over
1 ms lifts SU only to 1.4 V at the end of the ramp, less with the low-capacitance corner's MIM. The kick
ended with the loop near a third of its current, the loop then regenerated at its own slow rate, and
NG lagged the tails long enough to lift VREF1 to 1.32 V before it came down on Ib. Scratch runs at
ss_2v8_0c and ss_2v8_0c_low_rc over all the dips, returns and both ramps of the startup row compared
remedies: XS0 four times as wide (worst case 3.87 ms), ten times as wide (3.29 ms, and a 1 ms ramp that
peaks 0.2 V above VREF1's final value), 2 pF (2.84 ms, the startup row at 2.81 ms), 1.5 pF with XS0
four times as wide (2.80 ms, with the overshoot), and 1.5 pF alone (2.77 ms, the dip case at 2.14 ms
and no overshoot on the 1 ms ramp). The capacitor is now 1.5 pF (27 um x 27 um of MIM). The longer kick
costs time on the startup row at ss_2v8_0c, 2.77 ms on the 1 ms ramp against 2.47 ms.

**A layout that changed from run to run.** Two runs of ``.ci/run`` on commits with the same circuits
gave trim figures that differed by up to 0.01 mV and a temperature coefficient of 6.698 against
6.710 ppm/C at ff_4v5_70c. The extracted capacitances differed by a few percent on V1's
couplings, because ``layout/bgr_core.py`` handed the router the nets of each channel as a set of
strings, whose order follows Python's hash seed, and the order decides ties between tracks. The
router now gets them sorted, and the script draws the same cell under any hash seed (compared with
KLayout's LayoutDiff under four seeds). The figures recorded from ``make check`` of commit 6896ccd and
from the later ``signoff sim`` runs came from the cell that the script now draws.

**Lower loop gain that moved VREF1's centre.** A triode resistor of 24 units against 60 in its gate
diode lowered L from 0.83 to 0.70 and gained 4 dB of PSRR at 1 kHz (see Supply rejection), but it also
changed how I0 varies with temperature, because the resistor then works in strong inversion. The
trim moved from code 100 to 110, VREF1 after trim rose from 1.262 to 1.282 V, one of the 50 mismatch
samples ended at 1.3055 V against the 1.30 V limit, one leakage case at ss_2v8_0c moved the code, and
the model bench found the reference stopping at 1.356 V on a falling supply, above the 1.33 V at
which it started. The loop was left as it was.

**VREF1 filter that slowed the recovery from long dips.** 2 pF of MIM from VREF1 to VSS raised PSRR
at 1 kHz from about 16 to 24 dB and kept every row of both configurations, but a dip to 1.3 V held
for 20 ms at ss_2v8_0c then took 5.57 ms to recover on a 1 ms return. During such a dip the loop keeps
running at a starved level with Ib low, so after the return the tails lift every output above its
final value and only Ib pulls VREF1 back, now through 2.7 pF instead of 0.7 pF. 5 pF had already
been too slow to start (5.6 ms at ss_2v8_0c), 1 pF still took 5.34 ms on the worst long dip, and an
NMOS pull-down on VREF1 gated by SU removed the overshoot but left a 10 us return at code 111 at
5.32 ms, because VREF1 then charges from below on one tail. The filter was withdrawn, and the long
dips are rows of ``make brownout``.

**PSRR fit that ran off its trace.** The first sweep deck stopped the transient exactly at the end of
the fit's four cycles, and at every frequency but 1 kHz the last sample fell a rounding step short of
it, so the fit failed; at 10 kHz the supply-current check over the ms from 12 ms also lay beyond the
trace. The deck now runs one cycle more, and at least to 13.5 ms.

**A well that floats in regulation.** The pass's well switch was first a cross-coupled pair, XW1 gated
by VQ. With 0.3 to 0.5 V between VDD and VQ neither device conducts, so W sat wherever leakage and
capacitance put it, moved with 70% of the supply ripple, and after start-up stayed up to 90 mV above
VDD at ss_2v8_0c. The ``rail_loop`` bench could not find a DC loop gain there (L at 0.1 Hz was
2.8 - 6.5j), and PSRR at 1 kHz was 4 dB lower. XW1 is now gated by PG.

**A wide folding cascode.** XFC of 40 um by 1 um coupled the full ripple of PG into NB through its
overlap capacitance. With VQ held ideal VREF1 still moved by -38 dB at 1 kHz, and PSRR at 100 Hz was
54 dB. At 4 um wide the same test gives -56 dB, and PSRR at 100 Hz is 74 dB.

**A clamp that a stale hold keeps on.** The default's clamp was first one short NMOS gated by H. After
a dip to 1.0 V, H stays near 1 V, which keeps that clamp on, so on a 10 us return the default did not
fire, the pass carried only a few nA, and VQ took 12 ms to come back at ss_2v8_0c (dip_settle run
out). A diode under the clamp, as XSHD does for the current source, fixed the return but left D one
VGS high and let it go 0.45 V below VSS on a falling 1.7 V step, a forward junction on a row that had
been met. The clamp is now long and weak and the kick capacitor 1.8 pF, so a fast return overcomes a
clamp held at 1 V, while with H at VQ the clamp holds D below 46 mV on every step. An enable that sensed the
target's current was also tried and fired the default on dips to 1.8 V, with 17 to 32% overshoot.

**A rail sink on NB of the unit's size.** The rail's sink of 1.5 units at 10 um by 20 um put 300 um2 of
gate on NB and slowed the current source's slow mode from 0.70 to 0.95 ms at ss_2v8_0c. It is now
l = 10 um (see Quiet rail, Current source's slow mode).

**A thick-oxide marker on the footprint.** The marker and the cell's boundary were first drawn on the
blocks' footprint, so the p-tap ring of the NMOS block lay on the marker's edge at the left, the
bottom and the right, 0.18 um short of the kit's rule diff/tap.22. signoff's DRC of the core passed,
because it does not report that rule. The marker and the boundary now reach 0.18 um past the
footprint, and ``tests/test_layout.py`` checks the rule (see Layout).

**Start supply read from the supply current.** The model bench took the start and stop supply where
the supply current passes 10 nA on a slow ramp. With the rail, the default's current and the
capacitors' charging cross 10 nA at 0.75 V, before the reference runs, and the bench reported no
hysteresis. It now takes them where VREF1 passes half its level at 2.8 V.
