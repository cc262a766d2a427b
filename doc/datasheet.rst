docnanoref datasheet
====================

docnanoref is an always-on bandgap reference for SKY130 that runs directly from a Li-ion cell. It
gives VREF1 of 1.26 V from a 2.8 to 4.5 V supply over 0 to 70 C with 33 nA of supply current, and no
resistor. VREF1 is the emitter-base voltage of a pnp_05v5 plus four PTAT steps, each the gate-voltage
difference of a PMOS pair in weak inversion, copied by a voltage duplicator of four stacked pairs. A
source follower gives a level-shifted copy, VREF2, for test, and a matched replica follower on the
pin VTEST lets a tester read VREF1 without touching it. A 3-bit code on pins trims the PTAT step at
production test. An internal low-dropout rail, VQ, supplies the blocks that set VREF1, so VREF1
rejects supply ripple by 44 dB or more at 1 kHz.

Every device on the supply is a g5v0d10v5 transistor, and the capacitors are MIM capacitors.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 2.8 to 4.5 V, always on
   * - VSS
     - ground
     -
   * - TRIM2, TRIM1, TRIM0
     - input
     - trim code, TRIM2 is the MSB, default 100; static CMOS levels of the supply domain, gates only,
       must not float
   * - VREF1
     - output
     - reference, high impedance, for the gate of an error amplifier
   * - VTEST
     - input
     - gates only (the replica follower and two test switches, 48 um2 of gate), no DC current; tied
       to VSS in the application, forced near VREF1 by a tester
   * - VREF2
     - output
     - source-follower copy of VREF1 for test, for up to 2 pF; sinks one unit current (about 2 nA),
       and about twenty units more in test
   * - VREF2R
     - output
     - source of the replica follower, 0 V with VTEST at VSS, for up to 2 pF; sinks the same currents
       as VREF2

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply voltage
     - 2.8 to 4.5 V
   * - Temperature
     - 0 to 70 C
   * - Load on VREF1
     - the gate of an nfet_g5v0d10v5 of 10 um x 4 um
   * - Load on VREF2 and on VREF2R
     - 2 pF
   * - VTEST in the application
     - tied to VSS
   * - Supply source resistance
     - 10 ohm

Electrical characteristics
--------------------------

Figures come from ``make check`` through ``.ci/run`` in a fresh clone of commit b2da121 on
2026-12-25 (signoff 1.6c), at tt_3v6_27c, ss_2v8_0c (high-resistance, high-capacitance passives) and
ff_4v5_70c (low-resistance, low-capacitance passives), with the trim code 100 unless stated. The column
Source says what was simulated: *extracted* means the PTAT generator and the duplicator from their
extracted layout (capacitance only) with the current source, the VEB branch and the buffer from their
schematics with estimated wire loads; *model* means the real-number model. Minimum and maximum are over
the three corners, not over production spread, which only the mismatch figures estimate. Figures in
test are taken with a tester's inputs of 1 Gohm and 20 pF on VREF2 and VREF2R. The mismatch rows are
over the 50 samples at tt_3v6_27c of the same run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - VREF1
     - code 100, 27 C at tt, corner temperature elsewhere
     - 1.2606
     - 1.2614
     - 1.2614
     - V
     - extracted
   * - VREF1 after trim
     - 27 C, code chosen at each corner
     - 1.2606
     - 1.2614
     - 1.2614
     - V
     - extracted
   * - Temperature coefficient after trim
     - 0 to 70 C, box method
     - 7.4
     - 7.8
     - 8.7
     - ppm/C
     - extracted
   * - VREF1 after trim, mismatch
     - tt_3v6_27c, 50 samples, 27 C
     - 1.2178
     - 
     - 1.2834
     - V
     - extracted
   * - Temperature coefficient after trim, mismatch
     - tt_3v6_27c, 50 samples
     - 0.9
     - 
     - 26.6
     - ppm/C
     - extracted
   * - Temperature coefficient after trim, noisy tester
     - worst over 200 seeds of reading noise
     - 33.1
     - 34.9
     - 38.0
     - ppm/C
     - extracted
   * - Reading noise of the null
     - 1/(600 s) to 2.5 kHz, largest of codes 000 and 111 at 0 and 70 C
     - 0.545
     - 0.551
     - 0.558
     - mV rms
     - extracted
   * - VREF1 sigma/mean before trim
     - tt_3v6_27c, 50 mismatch samples
     - 
     - 0.94
     - 
     - %
     - extracted
   * - Line regulation
     - 2.8 to 4.5 V, 27 C
     - 0.00074
     - 0.00076
     - 0.00087
     - %/V
     - extracted
   * - PSRR
     - 1 kHz, 50 mV on VDD, sine fit
     - 44.5
     - 46.5
     - 46.7
     - dB
     - extracted
   * - Output noise density
     - 10 Hz, .noise estimate
     - 19.4
     - 19.5
     - 20.0
     - uV/sqrt(Hz)
     - extracted
   * - Output noise density
     - 1 kHz, .noise estimate
     - 6.9
     - 8.2
     - 10.2
     - uV/sqrt(Hz)
     - extracted
   * - Output noise
     - 0.1 to 10 Hz, rms, .noise estimate
     - 104
     - 109
     - 115
     - uV
     - extracted
   * - Loop gain L of the current source
     - DC, at the running operating point
     - 0.822
     - 0.831
     - 0.839
     - 
     - extracted
   * - Gain 1/(1 - L) on a disturbance of I0
     - largest over 0.01 Hz to 1 MHz, which is its DC value
     - 5.63
     - 5.91
     - 6.21
     - 
     - extracted
   * - Open-loop corner of the loop
     - 3 dB below its DC gain
     - 1.81
     - 2.08
     - 2.50
     - kHz
     - extracted
   * - Time constant of the loop's slow mode
     - fitted to the recovery from a 1.25 pA step into NB
     - 0.60
     - 0.73
     - 0.86
     - ms
     - extracted
   * - VQ
     - code 100, VTEST at VSS, corner supply
     - 2.347
     - 2.347
     - 2.368
     - V
     - extracted
   * - VDD - VQ
     - 2.8 V, corner temperature
     - 0.439
     - 0.475
     - 0.500
     - V
     - extracted
   * - VQ less the top pair's common source S4
     - ss, 2.8 V, 0 and 70 C, VTEST at VSS and at 1.3 V
     - 0.307
     - 
     - 0.442
     - V
     - extracted
   * - Rail's own current
     - target branch and pass gate diode
     - 2.33
     - 3.07
     - 4.14
     - nA
     - extracted
   * - Rail's loop, DC gain
     - broken for ac at the pass gate
     - 20.9
     - 22.4
     - 22.4
     - dB
     - extracted
   * - Rail's loop, unity gain
     - VTEST at VSS
     - 314
     - 398
     - 398
     - Hz
     - extracted
   * - Rail's loop, phase margin
     - VTEST at VSS
     - 92
     - 92
     - 97
     - degrees
     - extracted
   * - Rail's loop, gain margin
     - where the phase comes closest to -180 degrees
     - 48.0
     - 49.2
     - 49.7
     - dB
     - extracted
   * - Rail's loop, phase margin in test
     - VTEST high, test sinks on
     - 92
     - 92
     - 97
     - degrees
     - extracted
   * - VQ on a 2 nA load step
     - change, settles without ringing
     - 24.7
     - 24.7
     - 33.9
     - mV
     - extracted
   * - Supply current
     - code 100, VTEST at VSS
     - 27.2
     - 33.2
     - 41.6
     - nA
     - extracted
   * - Supply current in test
     - VTEST near VREF1, 0 to 70 C
     - 110
     - 131
     - 155
     - nA
     - extracted
   * - Settling of VREF1 to 1%
     - ramp of 10 us or 1 ms to 2.8 V, from the start of the ramp, codes 000, 100 and 111
     - 1.61
     - 3.10
     - 4.42
     - ms
     - extracted
   * - VREF1 above its final value during start-up
     - ramps of 1 us, 10 us and 1 ms to the corner supply, and to 4.5 V
     - 1.1e-06
     - 
     - 7e-05
     - %
     - extracted
   * - Largest forward junction during start-up
     - the same ramps, every diffusion against its body and every well against the substrate
     - 0.20
     - 
     - 0.38
     - V
     - extracted
   * - VREF2
     - code 100, VTEST at VSS
     - 0.535
     - 0.593
     - 0.675
     - V
     - extracted
   * - VREF2R
     - VTEST at VSS
     - 0.0004
     - 0.0090
     - 0.2311
     - mV
     - extracted
   * - VTEST at the null less VREF1
     - trim, no leakage, magnitude
     - 0.052
     - 0.052
     - 0.102
     - mV
     - extracted
   * - Drift of the reading less the drift of VREF1
     - trim, each of the three decisions, 0 to 70 C
     - -0.092
     - -0.081
     - -0.036
     - mV
     - extracted
   * - VTEST at the null less VREF1, mismatch
     - tt_3v6_27c, 50 samples, largest of each sample's six nulls, magnitude
     - 0.07
     - 
     - 5.62
     - mV
     - extracted
   * - Drift of the reading less the drift of VREF1, mismatch
     - tt_3v6_27c, 50 samples, largest of the three decisions, magnitude
     - 0.022
     - 
     - 0.147
     - mV
     - extracted
   * - VREF1 at code 000 / 111
     - 2.8 V, corner temperature
     - 1.211 / 1.285
     - 1.217 / 1.288
     - 1.221 / 1.291
     - V
     - extracted
   * - Model against transistors
     - every code at 2.8 and 4.5 V, temperatures between the fit points
     - 0.86
     - 1.02
     - 1.28
     - mV
     - extracted and model
   * - Area of the core
     - PTAT generator and duplicator
     - 
     - 0.0208
     - 
     - mm2
     - layout

The typical column is tt_3v6_27c, and for settling the 1 ms ramp at code 100. The specification holds VREF1 within 1.12 to 1.30 V, the
temperature coefficient after trim to 120 ppm/C (60 ppm/C as a stretch), line regulation to 0.4 %/V,
the supply current to 80 nA at tt, settling to 5 ms, sigma/mean to 2.0% and the model to 3 mV, and
asks for 40 dB of PSRR at 1 kHz as a stretch, which the quiet rail meets. VDD - VQ is given at 2.8 V,
where the pass has the least headroom. The rail's loop is broken for ac at the pass gate with the
operating point held, and the load step is 2 nA drawn from VQ. The noise figures are estimates
from .noise at the running operating point. The noise from 0.1 to 10 Hz is about the tester's null
tolerance of 0.1 mV, so a tester should average its readings of the null.

.. figure:: vref1_trimmed.png

   VREF1 over temperature with the code that the trim chose at each corner (extracted).

.. figure:: startup.png

   VREF1 after supply ramps of 10 us and 1 ms to 2.8 V at ss_2v8_0c (extracted). The shaded band is
   1.12 to 1.30 V.


.. figure:: vref1_codes.png

   VREF1 over temperature for every trim code, from the model with the parameters of tt_3v6_27c.

Trim
----

The code is chosen at production test from two temperatures, and the tester decides only on what the
pins show. VREF1 is never a pad, so the tester reads it by nulling. It forces VTEST through 1 kohm,
reads VREF2 and VREF2R through inputs of 1 Gohm and 20 pF, and moves VTEST until the two agree within
0.1 mV. VTEST is then the reading of VREF1. The first level is 1.2 V, the second assumes a follower
gain of 0.7 and the later ones are secants, each held for 1 ms, and VTEST is held at its first level
from power-up. While VTEST is high, each follower carries about twenty units of extra current, so that
pad leakage that is alike on both pins moves the null little. A difference of 0.25 nA between the
pins moves no code, and 1 nA on one pin alone moves the code by one.

Starting from 000, TRIM2, TRIM1 and TRIM0 are set in turn, and VREF1 is read at 0 C and 70 C. A bit is
kept when the reading falls with temperature, which asks for a larger PTAT step, and cleared
otherwise. A larger code gives a larger step. The code spans +3.7% and -5.9% of the PTAT step around
code 100, and one code moves the drift of VREF1 over 0 to 70 C by 1.7 to 1.9 mV, about 20 ppm/C.

Test mode
---------

VTEST above about half of VREF1 puts the buffer in test mode. The replica follower then drives VREF2R
from VTEST, and switches on VTEST add a sink of about twenty unit currents to each follower, so that a
tester's inputs and pad leakage of a few nA move the null little where they load both pins alike;
leakage on one pin alone can move the code (Trim). In test the supply current rises to 110 to 155 nA
over the three corners and 0 to 70 C (``trim`` bench), and with VTEST at VSS the replica, its sink and
the test sinks add 0.05 nA at ff_4v5_70c (scratch run, design notes). The tester's inputs on VREF2 and
VREF2R (1 Gohm and 20 pF) draw about 0.5 nA in test, against roughly 40 nA or more in each follower
(half the rise of the supply current in test). The followers' drains reach VDD through cascodes, so the
test current leaves VQ as it was to 0.1 mV. VREF1 itself carries no tester load at any time.

A tester that runs the trim:

#. powers the part with VTEST forced to 1.2 V through 1 kohm, the trim pins at the code to be tried,
   and waits 10 ms;
#. reads VREF2 and VREF2R over 0.2 ms after each level of VTEST has stood 1 ms, and moves VTEST until
   the two agree within 0.1 mV, in steps of 10 uV: the second level assumes a follower gain of 0.7,
   later levels are secants, and a part with no null after six levels fails;
#. takes VTEST at the null as the reading of VREF1, at 0 C and at 70 C, and sets the code by the
   search of the Trim section;
#. ties VTEST to VSS for the application.

In ``make check`` through ``.ci/run`` of commit b2da121 the null needed three or four levels, and VTEST
at the null lay within 0.05 to 0.10 mV of VREF1 at the three corners. Over the 50 mismatch samples at
tt_3v6_27c the largest distance of a sample's nulls from VREF1 is 0.07 to 5.62 mV, and more than 1 mV
on 33 samples, because the two followers do not match. The reading is therefore not VREF1 itself, but
its drift from 0 C to 70 C follows that of VREF1 within 0.147 mV on every sample, and only the drift
sets the code.

A tester's reading of the null carries up to 0.545 to 0.558 mV rms at the three corners, the largest
of the four states read. With that noise on every reading the search lands on 011, 100 or 101 rather
than always on 100, and the temperature coefficient after trim stays within 38.0 ppm/C over 200
seeds at each corner (same run).

Quiet rail
----------

The current source, the VEB branch, the core and the trim pins run from VQ, about 2.35 V, which a
low-dropout regulator inside the reference holds against the cell. The pass is a PMOS of 128 um by
4 um whose gate follows VDD through a diode-connected PMOS, so the pass's VSG holds with ripple, and a
folded error amplifier compares the current of a target branch from VQ with a sink of 1.5 units of
I0. The target is made of copies of the core's own drops plus ten triode units that match the
current source's resistor, so VQ follows the core's need over temperature. 29 pF of MIM on VQ sets
the rejection at 1 kHz, where the loop has no gain left. The followers' drains reach VDD through
cascodes, so the test current and the pads' loads never draw from VQ. The rail's own current is about
1.5 units of I0, 3.1 nA at tt_3v6_27c.

.. figure:: psrr.png

   Rejection of supply ripple by VREF1 (solid) and by VQ (dotted) against frequency, an .ac at the
   running operating point (``make psrr-sweep`` on the circuits of commit b2da121, core extracted).
   The dashed line is 40 dB.

Start-up and supply disturbances
--------------------------------

At power-up the rail's default pulls the pass gate down, so VQ follows VDD until the current source
runs, and the hold node H, which the loop's own current lifts, then clamps the default. A MIM
capacitor of 1.5 pF on VQ kicks the current source, and the loop's current holds the kick off, so a
supply step with the reference running fires neither. The core holds VREF1 at VSS until the
weak-side current of its first duplicator stage has arrived, and VREF1 then rises from below.

Figures from ``make check`` through ``.ci/run`` in a fresh clone of commit b2da121 (core extracted),
worst over the three corners, with settle times from the top of the ramp, return or step:

.. list-table::
   :header-rows: 1

   * - Case
     - VREF1 above its final value
     - Back within 1%
     - Largest forward junction
     - Peak supply current
   * - Ramp of 1 us, 10 us or 1 ms to the corner supply
     - 7e-5%
     - 3.09 ms
     - 0.382 V
     - 540 uA
   * - The same ramps to 4.5 V
     - 3e-5%
     - 2.75 ms
     - 0.373 V
     - 592 uA
   * - Dip to 0, 1.0, 1.8 or 2.5 V for 5 ms, return over 10 us or 10 ms
     - 14.0%
     - 7.05 ms
     - 0.212 V (fall 0.461 V)
     - 72.6 uA
   * - Supply step of 0.5 V in 10 us, up or down
     - 0.29% (excursion)
     - 0 ms
     - 0.021 V
     - 0.172 uA
   * - Supply step of 1.7 V in 10 us, up or down
     - 1.04% (excursion)
     - 0.04 ms
     - 0.045 V
     - 0.546 uA

The ramps meet the specification's 5% and 5 ms, and the supply steps move VREF1 by at most 1.04%
while VQ moves by 68 mV at most. A 1 us ramp charges the 29 pF on VQ through the fully-on pass and
draws up to 0.59 mA for about a microsecond, and the fastest ramps forward-bias a diffusion against
its well by up to 0.38 V for about a microsecond. After a dip to 1.0 V with a 10 ms return VREF1
overshoots by 14% while the supply is still rising through 2 V and settles 7.05 ms after the top of
the return at ss and 0 C. The hold of the core lets go late on some fast ramps, and VREF1 then
overshoots; with VQ near 2.4 V a variant of the rail overshot by up to 35% (design notes, Quiet
rail). Outside CI, ``make transients`` covers 100 ms ramps and 200 ms dips (design notes, Slow supply
transients).

Restart is shown from 0 V and after the dips in the table. After the supply has stayed below 1.0 V
for longer, a return slower than 10 us can leave VREF1 late or off, because H stays high through the
dip and keeps the rail's default off.

Model
-----

``model/bgr_model.sv`` is a real-number SystemVerilog model with the pins VDD, CELSIUS and VTEST
(real), TRIM2 to TRIM0 (logic) and VREF1, VREF2 and VREF2R (real). It includes a parameter file given
by the macro ``BGR_PARAMS``, which the ``model`` bench writes for each corner from simulations of the
blocks at that corner; ``model/bgr_params_tt.svh`` holds the parameters of tt_3v6_27c. The outputs are
0 until the start-up time after VDD has passed the corner's start supply, and go back to 0 below a
lower stop supply. The model restarts after every dip below its stop supply, which the transistors do
not do after a long brown-out with a slow return (Start-up and supply disturbances). A floating trim
pin holds every output at 0. With VTEST above half of VREF1 the model is in test mode: VREF2 takes the
test shift, and VREF2R follows VTEST with the follower's gain and equals VREF2 where VTEST equals VREF1
plus the corner's null offset (below 1 uV). VREF2R is 0 otherwise and never negative. The model does
not follow the fall of VREF1 with the supply below about 2 V.
