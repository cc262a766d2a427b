docnanoref datasheet
====================

docnanoref is an always-on bandgap reference for SKY130 that runs directly from a Li-ion cell. It
gives VREF1 of 1.26 V from a 2.8 to 4.5 V supply over 0 to 70 C with 27 nA of supply current, and no
resistor. VREF1 is the emitter-base voltage of a pnp_05v5 plus four PTAT steps, each the gate-voltage
difference of a PMOS pair in weak inversion, copied by a voltage duplicator of four stacked pairs. A
source follower gives a level-shifted copy, VREF2, for test, and a matched replica follower on the
pin VTEST lets a tester read VREF1 without touching it. A 3-bit code on pins trims the PTAT step at
production test.

Every device on the supply is a g5v0d10v5 transistor, and the start-up capacitor is a MIM capacitor.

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

Figures come from ``make check`` through ``.ci/run`` in a fresh clone of commit 6aaf987 on
2026-12-24 (signoff 1.6c), at tt_3v6_27c, ss_2v8_0c (high-resistance, high-capacitance passives) and
ff_4v5_70c (low-resistance, low-capacitance passives), with the trim code 100 unless stated. The column
Source says what was simulated: *extracted* means the PTAT generator and the duplicator from their
extracted layout (capacitance only) with the current source, the VEB branch and the buffer from their
schematics with estimated wire loads; *model* means the real-number model. Minimum and maximum are over
the three corners, not over production spread, which only the mismatch figures estimate. Figures in
test are taken with a tester's inputs of 1 Gohm and 20 pF on VREF2 and VREF2R. The rows of the null
over mismatch samples come from ``signoff sim signoff/bgr.toml trim --corner tt_3v6_27c --samples 50
-j 2`` on commit cc23d3d, and the rows of the noisy tester from ``signoff sim signoff/bgr.toml
trim_noise --corner tt_3v6_27c,ss_2v8_0c,ff_4v5_70c --samples 0 -j 2`` on commit ec3527f, both with the
core extracted.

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
     - 1.2609
     - 1.2617
     - 1.2624
     - V
     - extracted
   * - VREF1 after trim
     - 27 C, code chosen at each corner
     - 1.2608
     - 1.2617
     - 1.2627
     - V
     - extracted
   * - Temperature coefficient after trim
     - 0 to 70 C, box method
     - 6.7
     - 7.9
     - 7.9
     - ppm/C
     - extracted
   * - VREF1 after trim, mismatch
     - tt_3v6_27c, 50 samples, 27 C
     - 1.2325
     - 
     - 1.2860
     - V
     - extracted
   * - Temperature coefficient after trim, mismatch
     - tt_3v6_27c, 50 samples
     - 2.0
     - 
     - 26.1
     - ppm/C
     - extracted
   * - Temperature coefficient after trim, noisy tester
     - worst over 200 seeds of reading noise
     - 32.6
     - 34.9
     - 34.9
     - ppm/C
     - extracted
   * - Reading noise of the null
     - 1/(600 s) to 2.5 kHz, largest of codes 000 and 111 at 0 and 70 C
     - 0.579
     - 0.590
     - 0.597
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
     - 0.067
     - 0.069
     - 0.072
     - %/V
     - extracted
   * - PSRR
     - 1 kHz, 50 mV on VDD
     - 15.4
     - 15.8
     - 16.7
     - dB
     - extracted
   * - Output noise density
     - 10 Hz, .noise estimate
     - 19.1
     - 19.4
     - 20.0
     - uV/sqrt(Hz)
     - extracted
   * - Output noise density
     - 1 kHz, .noise estimate
     - 7.7
     - 9.2
     - 11.5
     - uV/sqrt(Hz)
     - extracted
   * - Output noise
     - 0.1 to 10 Hz, rms, .noise estimate
     - 103
     - 109
     - 115
     - uV
     - extracted
   * - Loop gain L of the current source
     - DC, at the running operating point
     - 0.819
     - 0.830
     - 0.839
     -
     - extracted
   * - Gain 1/(1 - L) on a disturbance of I0
     - largest over 0.01 Hz to 1 MHz, which is its DC value
     - 5.54
     - 5.89
     - 6.20
     -
     - extracted
   * - Open-loop corner of the loop
     - 3 dB below its DC gain
     - 2.13
     - 2.44
     - 2.86
     - kHz
     - extracted
   * - Time constant of the loop's slow mode
     - fitted to the recovery from a 1.25 pA step into NB, from the loop bench at commit 46d00df
     - 0.46
     - 0.58
     - 0.69
     - ms
     - extracted
   * - Supply current
     - code 100, VTEST at VSS
     - 21.9
     - 26.7
     - 34.0
     - nA
     - extracted
   * - Supply current in test
     - VTEST near VREF1, 0 to 70 C
     - 104
     - 124
     - 151
     - nA
     - extracted
   * - Settling of VREF1 to 1%
     - ramp of 10 us or 1 ms to 2.8 V, from the start of the ramp, codes 000, 100 and 111
     - 1.47
     - 2.58
     - 2.79
     - ms
     - extracted
   * - Peak of VREF1 during start-up
     - ramp of 10 us to 2.8 V, codes 000, 100 and 111
     - 1.65
     - 1.70
     - 1.73
     - V
     - extracted
   * - Time of VREF1 above 1.30 V during start-up
     - ramp of 10 us to 2.8 V, codes 000, 100 and 111; none on the 1 ms ramp
     - 2.6
     - 3.2
     - 3.6
     - us
     - extracted
   * - VREF2
     - code 100, VTEST at VSS
     - 0.536
     - 0.594
     - 0.677
     - V
     - extracted
   * - VREF2R
     - VTEST at VSS
     - 0.0004
     - 0.009
     - 0.23
     - mV
     - extracted
   * - VTEST at the null less VREF1
     - trim, no leakage, magnitude
     - 0.05
     - 0.13
     - 0.13
     - mV
     - extracted
   * - Drift of the reading less the drift of VREF1
     - trim, each of the three decisions, 0 to 70 C
     - -0.105
     - -0.084
     - +0.071
     - mV
     - extracted
   * - VTEST at the null less VREF1, mismatch
     - tt_3v6_27c, 50 samples, largest of each sample's six nulls, magnitude
     - 0.11
     - 
     - 4.56
     - mV
     - extracted
   * - Drift of the reading less the drift of VREF1, mismatch
     - tt_3v6_27c, 50 samples, largest of the three decisions, magnitude
     - 0.008
     - 
     - 0.122
     - mV
     - extracted
   * - VREF1 at code 000 / 111
     - 2.8 V, corner temperature
     - 1.211 / 1.285
     - 1.218 / 1.288
     - 1.221 / 1.291
     - V
     - extracted
   * - Model against transistors
     - every code at 2.8 and 4.5 V, temperatures between the fit points
     - 0.79
     - 1.07
     - 1.30
     - mV
     - extracted and model
   * - Area of the core
     - PTAT generator and duplicator
     - 
     - 0.0202
     - 
     - mm2
     - layout

The typical column is tt_3v6_27c, and for settling the 1 ms ramp at code 100. The specification holds VREF1 within 1.12 to 1.30 V, the
temperature coefficient after trim to 120 ppm/C (60 ppm/C as a stretch), line regulation to 0.4 %/V,
the supply current to 80 nA at tt, settling to 5 ms, sigma/mean to 2.0% and the model to 3 mV, and
asks for 40 dB of PSRR as a stretch, which the design does not meet. The noise figures are estimates
from .noise at the running operating point. The noise from 0.1 to 10 Hz is about the tester's null
tolerance of 0.1 mV, so a tester should average its readings of the null.

.. figure:: vref1_trimmed.png

   VREF1 over temperature with the code that the trim chose at each corner (extracted).

.. figure:: startup.png

   VREF1 after supply ramps of 10 us and 1 ms to 2.8 V at ss_2v8_0c (extracted). The shaded band is
   1.12 to 1.30 V.

.. figure:: psrr.png

   PSRR of VREF1 against the ripple frequency, 50 mV on VDD, from sine fits at 30 Hz, 100 Hz, 300 Hz,
   1 kHz, 3 kHz and 10 kHz (``make psrr-sweep`` on the circuits of commit 6aaf987, core extracted).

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
pad leakage that differs between the two pins hardly moves the null.

Starting from 000, TRIM2, TRIM1 and TRIM0 are set in turn, and VREF1 is read at 0 C and 70 C. A bit is
kept when the reading falls with temperature, which asks for a larger PTAT step, and cleared
otherwise. A larger code gives a larger step. The code spans +3.7% and -5.9% of the PTAT step around
code 100, and one code moves the drift of VREF1 over 0 to 70 C by 1.7 to 1.9 mV, about 20 ppm/C.

Test mode
---------

VTEST above about half of VREF1 puts the buffer in test mode. The replica follower then drives VREF2R
from VTEST, and switches on VTEST add a sink of about twenty unit currents to each follower, so that
a tester's input and pad leakage of a few nA load both pins alike and move the null little. In test
the supply current rises to 104 to 151 nA over the three corners and 0 to 70 C (``trim`` bench), and
with VTEST at VSS the replica, its sink and the test sinks add 0.05 nA at ff_4v5_70c (scratch run,
design notes). The tester's inputs on VREF2 and VREF2R (1 Gohm and 20 pF) draw about 0.5 nA in test,
against roughly 40 nA or more in each follower (half the rise of the supply current in test). VREF1 itself carries no tester load at any time.

A tester that runs the trim:

#. powers the part with VTEST forced to 1.2 V through 1 kohm, the trim pins at the code to be tried,
   and waits 10 ms;
#. reads VREF2 and VREF2R over 0.2 ms after each level of VTEST has stood 1 ms, and moves VTEST until
   the two agree within 0.1 mV, in steps of 10 uV: the second level assumes a follower gain of 0.7,
   later levels are secants, and a part with no null after six levels fails;
#. takes VTEST at the null as the reading of VREF1, at 0 C and at 70 C, and sets the code by the
   search of the Trim section;
#. ties VTEST to VSS for the application.

In ``make check`` of commit 6aaf987 the null needed three or four levels, and VTEST at the null lay
within 0.05 to 0.13 mV of VREF1 at the three corners. Over the 50 mismatch samples at tt_3v6_27c the
largest distance of a sample's nulls from VREF1 is 0.11 to 4.56 mV, and more than 1 mV on 32 samples,
because the two followers do not match. The reading is therefore not VREF1 itself, but its drift from
0 C to 70 C follows that of VREF1 within 0.122 mV on every sample, and only the drift sets the code
(run named under the electrical characteristics).

A tester's reading of the null carries 0.46 to 0.60 mV rms over the three corners. With that noise
on every reading the search lands on 011, 100 or 101 rather than always on 100, and the temperature
coefficient after trim stays within 34.9 ppm/C over 200 seeds at each corner.

Start-up and supply disturbances
--------------------------------

A MIM capacitor of 1.5 pF couples the start-up node up with the supply, which kicks the current source
and holds the core's outputs low until the loop carries current; the start-up then draws no current.
During a fast supply ramp VREF1 overshoots: on a 10 us ramp to 2.8 V it peaks at 1.65 to 1.73 V and
stays above 1.30 V for 2.6 to 3.6 us, at the three corners and codes 000, 100 and 111 (``make check``
of commit 6aaf987), and at the five crossings of ``make crossings`` for at most 3.7 us. On a 1 ms ramp
it does not rise above 1.30 V. An error amplifier that follows VREF1 carries the overshoot to its
output, so a regulator built on it should hold its output off for the first 10 us after a fast ramp
or tolerate the overshoot.

Outside CI (``make brownout`` on the circuits of commit 6aaf987, core extracted), after a 1 ms dip to 0,
0.5, 1.0 or 1.5 V with returns over 10 us and 1 ms, at the three corners and five crossings, VREF1 came
back within 1% 1.10 to 2.77 ms after the start of the return, and the supply current within 5% after
1.0 to 3.3 ms. After a 5 ms dip to 1.8, 2.0, 2.2 or 2.5 V at ss and 0 C, with either passive corner,
the times were at most 2.21 ms and 2.2 ms. The slowest case is a long dip that the loop survives at a
starved level: after 20 ms at 1.2 to 1.5 V, at codes 000, 100 and 111, VREF1 overshoots on the return
and was back within 1% after 4.15 ms at most, the supply current after 3.6 ms. Supply steps of 0.9 to
1.7 V up in 1 us from 2.8 V lift VREF1 to as much as 1.85 V and disturb it for 0.74 to 2.58 ms (scratch
runs at four corners, core extracted, circuits of commit 6896ccd, design notes).

Model
-----

``model/bgr_model.sv`` is a real-number SystemVerilog model with the pins VDD, CELSIUS and VTEST
(real), TRIM2 to TRIM0 (logic) and VREF1, VREF2 and VREF2R (real). It includes a parameter file given
by the macro ``BGR_PARAMS``, which the ``model`` bench writes for each corner from simulations of the
blocks at that corner; ``model/bgr_params_tt.svh`` holds the parameters of tt_3v6_27c. The outputs are
0 until the start-up time after VDD has passed the corner's start supply, and go back to 0 below a
lower stop supply. A floating trim pin holds every output at 0. With VTEST above half of VREF1 the
model is in test mode: VREF2 takes the test shift, and VREF2R follows VTEST with the follower's gain
and equals VREF2 where VTEST equals VREF1 plus the corner's null offset (below 1 uV). VREF2R is 0
otherwise and never negative. The model does not follow the fall of VREF1 with the supply below about
2 V.
