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
     - gate of the replica follower; tied to VSS in the application, forced near VREF1 by a tester
   * - VREF2
     - output
     - source-follower copy of VREF1 for test, for up to 2 pF
   * - VREF2R
     - output
     - source of the replica follower, 0 V with VTEST at VSS, for up to 2 pF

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

All figures come from ``make check`` through ``.ci/run`` in a fresh clone of commit fe758e5 on
2026-12-24 (signoff 1.6c), at tt_3v6_27c, ss_2v8_0c (high-resistance, high-capacitance passives) and
ff_4v5_70c (low-resistance, low-capacitance passives), with the trim code 100 unless stated. The column
Source says what was simulated: *extracted* means the PTAT generator and the duplicator from their
extracted layout (capacitance only) with the current source, the VEB branch and the buffer from their
schematics with estimated wire loads; *model* means the real-number model. Minimum and maximum are over
the three corners, not over production spread, which only the mismatch figures estimate. Figures in
test are taken with a tester's inputs of 1 Gohm and 20 pF on VREF2 and VREF2R.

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
     - 2.19
     - 2.50
     - ms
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

The typical column is tt_3v6_27c. The specification holds VREF1 within 1.12 to 1.30 V, the
temperature coefficient after trim to 120 ppm/C (60 ppm/C as a stretch), line regulation to 0.4 %/V,
the supply current to 80 nA at tt, settling to 5 ms, sigma/mean to 2.0% and the model to 3 mV, and
asks for 40 dB of PSRR as a stretch, which the design does not meet.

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
pad leakage that differs between the two pins hardly moves the null.

Starting from 000, TRIM2, TRIM1 and TRIM0 are set in turn, and VREF1 is read at 0 C and 70 C. A bit is
kept when the reading falls with temperature, which asks for a larger PTAT step, and cleared
otherwise. A larger code gives a larger step. The code spans +3.7% and -5.9% of the PTAT step around
code 100, and one code moves the drift of VREF1 over 0 to 70 C by 1.7 to 1.9 mV, about 20 ppm/C.

Start-up and supply disturbances
--------------------------------

A MIM capacitor couples the start-up node up with the supply, which kicks the current source and holds
the core's outputs low until the loop carries current; the start-up then draws no current. Outside CI
(``make brownout``, core extracted), VREF1 came back within 1% 0.73 to 5.48 ms after the start of the
return from a 1 ms dip to 0, 0.5, 1.0 or 1.5 V, with returns over 10 us and 1 ms, at the three corners
and five crossings. The slowest case is a dip to 1.0 V with a 1 ms return at ss and 0 C with
low-capacitance passives. Supply steps of 0.9 to 1.7 V in 1 us disturb VREF1 for 1.4 to 2.5 ms
(schematic).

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
