Verilog-A model
===============

model/blenaro_tia.va is a continuous-time model of the converter for
records too long for the transistors. It holds the feedback string, its wells,
Cf and the three grading capacitors, the range divider with its THRU and DIV
switches, the op-amp, and the HOLD and SHORT switches. OpenVAF compiles it
(``make model``) and ngspice loads it with ``pre_osdi``. The test path, the
readback buffer and the 1 GOhm string are not modelled.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - WE, VOUT, VG, VSS
     - inout
     - electrode node, output, virtual ground, ground
   * - AMP_EN
     - input
     - output stage on when high
   * - HOLD, SHORT
     - input
     - WE to VG, and VOUT to WE, closed when high
   * - THRU, DIV
     - input
     - X to VOUT, and R2 to VG, closed when high

The 10 GOhm range has THRU high and DIV low, the 100 GOhm range THRU low and
DIV high. Every model deck drives both.

Equations
---------

The string runs from WE through the three taps to its output end X. Each of
the four stretches between them is cut into three sections of equal units. A
section of n units carries

.. math:: I = I_0 \left(e^{V/(n V_t)} - 1\right)

with a capacitance of C_unit/n across it, which is the unit law I0 (exp(V/Vt) - 1)
shared out over n identical units at Vgs = Vbs = 0. Half of the wells of
each section are placed at either end node. A node with m wells carries
their junction charge, their wiring to the substrate and to X, and their
leakage:

.. math::

   Q = m \left[\frac{C_{j0}\,\phi}{1 - M}\left(\left(1 + \frac{V}{\phi}\right)^{1-M} - 1\right) + C_{wire} V\right]

   I_{leak} = m \left[I_s \left(1 - e^{-V/V_T}\right) + G_{leak} V\right]

where V is the node's voltage above the substrate and V_T is the thermal
voltage at the corner's temperature. The leakage is the converter's
zero-input error current. A well at a fraction x of the string from WE draws
its leakage from X through (1 - x) of the string, so the error current
comes out as an output offset, about half of the string's total leakage
times R, and the first well's leakage flows straight into WE.

Cf joins WE to X and each grading capacitor joins its tap to X. R1 joins X
to VOUT in both ranges. THRU adds a conductance of 1/Ron,thru across R1, and
DIV returns X to VG through R2 + Ron,div. In the 100 GOhm range X therefore
follows VOUT as

.. math:: V_{OUT} - V_G = k \left(V_X - V_G\right), \qquad k = 1 + \frac{R_1}{R_2 + R_{on,div}}

so the string works at a tenth of the output, as in the 10 GOhm range at the
same current. The loop's feedback factor falls by k as well, so an op-amp of
DC gain A0 gives a transimpedance of k R/(1 + k/A0) against R/(1 + 1/A0)
through THRU. With A0 near 900 the 100 GOhm range is about 1% short of k
times the 10 GOhm range.

The op-amp is a gain A0 with one pole fp and an input offset Vos. Its output
follows VG + A0 (VG + Vos - WE) through the pole, is limited between its
measured swing by a tanh, and drives VOUT through 1 kOhm while AMP_EN is
high. The output resistance is kept low, because the one pole carries the
dynamics. HOLD, SHORT, THRU and DIV are conductances that turn on over
20 mV around VDD/2 of their control voltage. The model has no off-state
leakage in THRU or DIV.

Parameters
----------

The model bench (``python3 -m blenaro.model bench``) takes every parameter
from simulations of the blocks at the corner of its run, with the corner's
models and temperature, and writes them to model_parameters.json in the
run's folder. It takes the array as the generator's schematic
(cells/feedback_array.spice), so a unit size typed wrong in the generator
moves the model and the whole converter that it is compared with alike. LVS
of signoff/feedback_array.toml holds the drawn array to that schematic, and
the linearity, wake-up and other converter benches simulate the drawn array.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - units1 to units4
     - the tap nodes of the grading capacitors in the extracted array
   * - I0, Vt
     - AC conductance of the reference unit (cells/reference_unit.spice) at
       its share of 0 to 0.6 V across the string, fitted as a line in log
       conductance
   * - Cj0, phi, M
     - AC capacitance of one ddnwpsub of the drawn well at 0.2 to 1.0 V
   * - Is, Gleak
     - DC current of the same junction at 0.3 V and 0.8 V
   * - Cwire, Cwout, Cunit
     - zero in the bench, whose schematic array has no wiring; the records
       add the wiring capacitors of the extracted array, summed and shared
       over the units
   * - Cf, Ct1 to Ct3
     - AC capacitance of each cap_cmim of the array at its size
   * - A0, fp
     - open-loop AC gain of miller_opamp with beta_bias, 2 pF load, closed
       for DC through 1 GH
   * - Vos
     - the same op-amp as a follower at VG
   * - vout_min, vout_max
     - the op-amp overdriven by 100 mV either way
   * - Ron (ron_hold, ron_short)
     - t_switch closed, 1 mV across
   * - r1, r2
     - AC conductance of one kit rhigh unit at VG, at the w and l of the
       divider's units read from cells/range_divider.spice, times the count
       of units from vout to x (R1) and from x to the DIV switch (R2); the
       shorted dummies are not counted
   * - ron_thru
     - range_divider with THRU closed and DIV open, X and VOUT 100 mV above
       VG, AC conductance from X to VOUT less that of R1
   * - ron_div
     - range_divider with DIV closed and THRU open at VG, AC conductance from
       X less that of R1, as a resistance less R2

The bench prints r1_ohm, r2_ohm, ron_thru_ohm, ron_div_ohm, divider_ratio
(k from those values) and divider_ratio_dc, the ratio of the range_divider
on its own with DIV closed and VOUT 200 mV above VG, which adds the rhigh
voltage coefficient and the leakage of the open THRU.

.. list-table:: Divider parameters, ``make model-records`` (signoff sim of the model bench at each corner), 2026-12-25
   :header-rows: 1

   * - Corner
     - R1
     - R2
     - Ron,thru
     - Ron,div
     - k
     - k, DC
   * - tt_37C_1v20
     - 2.476 MOhm
     - 271.5 kOhm
     - 437 Ohm
     - 57.4 Ohm
     - 10.115
     - 10.114
   * - ss_30C_1v08
     - 3.145 MOhm
     - 344.9 kOhm
     - 1173 Ohm
     - 108.4 Ohm
     - 10.114
     - 10.114
   * - ff_45C_1v32
     - 1.823 MOhm
     - 199.9 kOhm
     - 263 Ohm
     - 40.4 Ohm
     - 10.115
     - 10.113

R1 holds 9.117 Ru, so k stands 1.15% above 10 and
returns the loop's loss of k/A0 (Equations).

The unit law is fitted on AC conductances because a DC sweep of the string
is spoiled by the solver's tolerance (Design failures, Block sweep of the
string).

Agreement with the transistors
------------------------------

The model bench then runs the whole converter on transistors (the benches'
converter in its ready state, with the schematic array) and the model, both
settled at -5 pA and at zero input with the same electrode, VG source and pin
load, in the 10 GOhm range.
error_pct is the model's output against the transistors', in % of the
transistors' output above VG, and gain_gohm is the model's transimpedance
(output at -5 pA less output at zero, over 5 pA).

.. list-table:: Model bench, ``make model-records`` (signoff sim of the model bench at each corner), 2026-12-25
   :header-rows: 1

   * - Corner
     - error_pct
     - Model gain
     - Transistor gain
     - Model offset
     - Transistor offset
   * - tt_37C_1v20
     - 0.0059%
     - 9.986 GOhm
     - 9.979 GOhm
     - 10.78 mV
     - 10.81 mV
   * - ss_30C_1v08
     - 0.40%
     - 93.8 GOhm
     - 93.3 GOhm
     - 50.4 mV
     - 50.7 mV
   * - ff_45C_1v32
     - 0.38%
     - 1.299 GOhm
     - 1.299 GOhm
     - 3.77 mV
     - 3.73 mV

At tt_37C_1v20 the model's gain is 0.07% high and its offset 0.03 mV low, so
the two nearly cancel at -5 pA. With the extracted array in place of the
schematic the transistors give 9.995 GOhm and 10.82 mV at tt_37C_1v20 (wakeup
bench of the whole run of 2026-12-25).

The rows model_agreement (at most 3%) and model_gain_typ (9 to 11 GOhm) are
judged at tt_37C_1v20. The planted unit-width fault (signoff/faults/unit_width.patch,
the unit typed 6.9 um for 69 um in the generator) moves the model's gain to
66.97 GOhm there, and the faults check of the whole run of 2026-12-25 counts
it caught by model_gain_typ.

Records
-------

``make model-records`` runs the model bench at each corner and then, from
each run's parameters with the extracted array's wiring added, the model's
transfer curve in the 10 GOhm range from -0.1 pA to -50 pA with its
nonlinearity, the 100 GOhm curve over its own window, and the wake-up at
ss_30C_1v08 for 1.6 s. The nonlinearity is taken as in the linearity bench,
over a second sweep that spans outputs 10 to 240 mV above VG, with the fit
over 20 to 200 mV. Every record is a simulation of the model.

.. list-table:: Transfer records, 10 GOhm range, ``make model-records``, 2026-12-25
   :header-rows: 1

   * - Corner
     - Nonlinearity, model
     - Nonlinearity, transistors
     - Output at -0.1 pA
     - Output at -50 pA
   * - tt_37C_1v20
     - 1.47%
     - 1.44%
     - 11.8 mV
     - 498.6 mV
   * - ss_30C_1v08
     - 1.66%
     - 1.61%
     - 60.1 mV
     - 779.8 mV, at the op-amp's swing
   * - ff_45C_1v32
     - 1.39%
     - 1.39%
     - 3.9 mV
     - 68.8 mV

The transistors' nonlinearity is the linearity bench of the whole run of
2026-12-25 on the extracted array. At ss_30C_1v08 the output reaches the
op-amp's swing near -8 pA, so the model's curve is flat beyond it.

The 100 GOhm curve takes its currents from its own output window at each
corner. The model's output at zero input and at a probe of 0.1 pA toward the
window's middle give a line, and 40 points are swept between the currents
that this line puts 10 mV and 240 mV above VG. The window's edges are the
currents at 20 and 200 mV on the swept curve, and the gain and the ratio to
the 10 GOhm range (swept at the same currents) are taken between them, as
the range bench takes them on the transistors.

.. list-table:: Transfer records, 100 GOhm range, model, ``make model-records``, 2026-12-25
   :header-rows: 1

   * - Corner
     - Output at zero input
     - Current at 20 mV
     - Current at 200 mV
     - Gain
     - Ratio to 10 GOhm
     - Nonlinearity
   * - tt_37C_1v20
     - 107.7 mV
     - +0.875 pA
     - -0.922 pA
     - 100.16 GOhm
     - 9.9992
     - 0.056%
   * - ss_30C_1v08
     - 503.6 mV
     - +0.498 pA
     - +0.313 pA
     - 972.9 GOhm
     - 9.987
     - 0.021%
   * - ff_45C_1v32
     - 37.5 mV
     - +1.356 pA
     - -12.55 pA
     - 12.94 GOhm
     - 9.971
     - 0.150%

.. list-table:: The same figures on the transistors, range bench of the whole run of 2026-12-25 (extracted array)
   :header-rows: 1

   * - Corner
     - Current at 20 mV
     - Current at 200 mV
     - Gain
     - Ratio to 10 GOhm
     - Nonlinearity
   * - tt_37C_1v20
     - +0.879 pA
     - -0.914 pA
     - 100.37 GOhm
     - 10.011
     - 0.020%
   * - ss_30C_1v08
     - +0.503 pA
     - +0.318 pA
     - 971.7 GOhm
     - 9.988
     - 0.279%
   * - ff_45C_1v32
     - +1.322 pA
     - -12.56 pA
     - 12.96 GOhm
     - 9.985
     - 0.077%

The model's ratio lies within 0.15% of the transistors' at every corner,
and both lie within 0.3% of 10: the divider gives k = 10.115, and the loop
gain falls by k in this range (Equations), which takes k/A0, 1.1 to 1.4%,
back off. The model's A0 is 880 at tt_37C_1v20, 863 at ss_30C_1v08 and 723
at ff_45C_1v32. Both nonlinearities lie far below the 2% of
range100_linearity, but they do not agree in detail. The string spans only
about 2 to 20 mV in this window, and the model's tanh limit bends the
op-amp's gain by as much as the string's own curvature there. With the limit
widened (vout_min -10 V and vout_max 10.6 V in a copy of the tt_37C_1v20
run's model_parameters.json, then ``python3 -m blenaro.model transfer`` on
that folder, 2026-12-25, with the divider before its trim) the model gave
0.156% and a ratio of 9.896 at tt_37C_1v20.

The wake-up record drives HOLD, AMP_EN and SHORT at the edges that the
sequencer gives with EN at 1 ms on a 1 kHz clock (two synchroniser cycles,
then 2 cycles of bias, 2 of follow and 90 of settle, read from
rtl/sequencer.sv), and takes the final value from the model's operating
point at -5 pA.

.. list-table:: Wake-up at ss_30C_1v08, -5 pA
   :header-rows: 1

   * - Run
     - Settled within 1%
     - Error at READY
     - Final output above VG
   * - model, ``make model-records``, 2026-12-25
     - 247.1 ms
     - 1.31%
     - 519.5 mV
   * - transistors, extracted array, wakeup bench of the whole run of
       2026-12-25 (300 ms record); final output from ``make wakeup-long``
       (1.6 s) with the earlier compensation
     - 275.2 ms
     - 0.41%
     - 518.1 mV

Both miss the 100 ms row at the slow corner, and their final outputs agree
within 0.3%. Without the drawn wiring (mostly 4.6 fF across each unit) the
model settles in 196.4 ms with 1.98% at READY, so the wiring must be in the
record. The model settles 28 ms sooner and stands further from its
final value at READY. It has no charge injection from SHORT's release, which
the transistors put onto WE at about 10 mV per fC, and its op-amp has one
pole where the transistors' has two and a zero. No run has separated the two
causes.
