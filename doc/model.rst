Verilog-A model
===============

model/blenaro_tia.va is a continuous-time model of the converter for
records too long for the transistors. It holds the feedback string, its wells,
Cf and the three grading capacitors, the op-amp, the HOLD and SHORT switches,
the ten-times output VOUT_X10 of x10_amp with range_divider, and the wide
string of the 1 GOhm range with its own wells, Cf and two grading
capacitors, switched in beside the first by WIDE. OpenVAF compiles it
(``make model``) and ngspice loads it with ``pre_osdi``. The test path, the
readback buffer and the overload comparator are not modelled.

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
   * - VOUT_X10
     - inout
     - ten-times output, VG plus ten times VOUT's excursion
   * - AMP_EN
     - input
     - output stage on when high
   * - HOLD, SHORT
     - input
     - WE to VG, and VOUT to WE, closed when high
   * - WIDE
     - input
     - the wide string joined to WE and VOUT when high (1 GOhm range), both
       of its ends held at VG when low

Equations
---------

The string runs from WE through the three taps to VOUT. Each of the four
stretches between them is cut into three sections of equal units. A section
of n units carries

.. math:: I = I_0 \left(e^{V/(n V_t)} - 1\right)

with a capacitance of C_unit/n across it, which is the unit law I0 (exp(V/Vt) - 1)
shared out over n identical units at Vgs = Vbs = 0. Half of the wells of
each section are placed at either end node. A node with m wells carries
their junction charge, their wiring to the substrate and to VOUT, and their
leakage:

.. math::

   Q = m \left[\frac{C_{j0}\,\phi}{1 - M}\left(\left(1 + \frac{V}{\phi}\right)^{1-M} - 1\right) + C_{wire} V\right]

   I_{leak} = m \left[I_s \left(1 - e^{-V/V_T}\right) + G_{leak} V\right]

where V is the node's voltage above the substrate and V_T is the thermal
voltage at the corner's temperature. The leakage is the converter's
zero-input error current. A well at a fraction x of the string from WE draws
its leakage from VOUT through (1 - x) of the string, so the error current
comes out as an output offset, about half of the string's total leakage
times R, and the first well's leakage flows straight into WE. Cf joins WE to
VOUT, and each grading capacitor joins its tap to VOUT.

The op-amp is a gain A0 with one pole fp and an input offset Vos. Its output
follows VG + A0 (VG + Vos - WE) through the pole, is limited between its
measured swing by a tanh, and drives VOUT through 1 kOhm while AMP_EN is
high. The output resistance is kept low, because the one pole carries the
dynamics. HOLD and SHORT are conductances that turn on over 20 mV around
VDD/2 of their control voltage.

The wide string is modelled in the same way with parameters of its own. Its
units run from its near end through its two taps to its far end, and each
of the three stretches between them is cut into three sections of the wide
unit's law (I0,wide and Vt,wide). Its nodes carry the wide wells' junction
charge, wiring and leakage, Cf,wide joins its two ends, and each of its
grading capacitors joins its tap to the far end, as the generator places
them. The near end reaches WE through T wide and the far end reaches VOUT
through the WIDE gate. Both are conductances that turn on with WIDE as HOLD
and SHORT do, and while WIDE is low the same conductances tie both ends to
VG, as the parking devices do. The wide wells therefore stay charged at VG
in the 10 GOhm range and draw nothing from WE or VOUT, and the first wide
wells' leakage reaches WE only while WIDE is high. All four devices are
given t_switch's measured on-resistance (3.2 to 33 kOhm over the corners).
The WIDE gate itself measures 0.6 to 1.5 kOhm and a parking device 5 to
12 kOhm (scratch operating points at tt_37C_1v20 and ss_30C_1v08, not
kept), but any of these stands against 0.13 to 10 GOhm of string, and with
the wide capacitors (12 pF at most) the time constants stay under half a
microsecond.

VOUT_X10 is driven through 1 Ohm to

.. math:: V_{X10} = \mathrm{limit}\left(V_G + A_{10} \left(V_{OUT} - V_G\right) + V_{off,10}\right)

where A10 is the closed-loop gain of x10_amp with range_divider and
Voff,10 is VOUT_X10's offset above VG with VOUT at VG. The limit holds
V_X10 between the amplifier's measured swing, vx10_min and vx10_max, with a
smooth knee:

.. math::

   \mathrm{lower}(a, b) = \tfrac{1}{2}\left(a + b - \sqrt{(a - b)^2 + V_{knee}^2}\right)

and the same with the sign of the root reversed for the upper one. At a
distance d from a limit the output stands about V_knee^2/(4d) inside the sharp
line. VOUT_X10's window (20 to 200 mV above VG) lies more than 0.3 V from
either limit at every corner, where this is under 0.1 mV and the slope is
within 0.03%. The divider is a conductance 1/(R1 + R2) from VOUT_X10 to VG,
which returns the divider's current into VG as in the circuit. Its load on
the output is already in the measured A10, so the output resistance is kept
at 1 Ohm, far below the divider's.

VOUT_X10 has no dynamics of its own, and the model does not park it at VG
while asleep. In sleep VOUT is held at VG, so VOUT_X10 stands at VG plus
Voff,10. The model serves DC and records on the string's time scale, and
x10_amp's own settling is judged by its loop bench.

Parameters
----------

The model bench (``python3 -m blenaro.model bench``) takes every parameter
from simulations of the blocks at the corner of its run, with the corner's
models and temperature, and writes them to model_parameters.json in the
run's folder. It takes both arrays as the generator's schematics
(cells/feedback_array.spice and cells/feedback_array_wide.spice), so a unit
size typed wrong in the generator moves the model and the whole converter
that it is compared with alike. The well sizes and the unit are read from
the netlists at every run, never copied into the code. LVS
of signoff/feedback_array.toml holds the drawn array to that schematic, and
the linearity, wake-up and other converter benches simulate the drawn array.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - units1 to units4
     - the tap nodes of the grading capacitors in the array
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
   * - ron_hold, ron_short, ron_wide
     - t_switch closed, 1 mV across
   * - units1_wide to units3_wide
     - the tap nodes of the grading capacitors in the wide array
       (cells/feedback_array_wide.spice)
   * - I0,wide, Vt,wide
     - as I0 and Vt, on the wide reference unit
       (cells/reference_unit_wide.spice)
   * - Cj0,wide, phi,wide, M,wide, Is,wide, Gleak,wide
     - as for the narrow well, on one ddnwpsub of the wide well's size, read
       from cells/feedback_network_wide.spice, whose wells must all be of one
       size
   * - Cwire,wide, Cwout,wide, Cunit,wide
     - zero, from the wide array's schematic; the wide array is not
       extracted yet, so the records add no wiring to it
   * - Cf,wide, Ct1,wide, Ct2,wide
     - AC capacitance of each cap_cmim of the wide array at its size
   * - a10, voff10
     - beta_bias, x10_amp and range_divider on the nodes that
       cells/blenaro_core.spice places them on, a 2 pF load on VOUT_X10, and
       VOUT held 2, 6.5, 11, 15.5 and 20 mV above VG (VOUT_X10 across its
       window); the slope and intercept of the line through VOUT_X10 - VG
   * - vx10_min, vx10_max
     - VOUT_X10 above VSS in the same deck with VOUT 60 mV below and 120 mV
       above VG, beyond x10_amp's input span
   * - rdivider
     - R1 + R2: AC conductance of one kit rhigh unit at VG, at the w and l
       of the divider's units read from cells/range_divider.spice, times the
       count of units from out to inn (R1) and from inn to vg (R2); the
       shorted dummies are not counted
   * - rout, rout10, vlogic, vedge, vknee
     - fixed: 1 kOhm, 1 Ohm, VDD/2, 20 mV and 10 mV

The x10 deck takes VG as its node 0 and VSS 0.3 V below, so that outputs
near VG are solved to vntol and not to reltol times 0.3 V. The unit law is
fitted on AC conductances because a DC sweep of the string is spoiled by the
solver's tolerance (Design failures, Block sweep of the string).

Agreement with the transistors
------------------------------

The model bench then runs the whole converter on transistors (the benches'
converter in its ready state, with both schematic arrays) and the model, both
settled at -5 pA and at zero input with the same electrode, VG source and pin
loads, in the 10 GOhm range (range=10 on the transistors, WIDE low in the
model). The converter deck includes the two arrays' schematics itself,
because the model bench's cell list holds neither. error_pct is the model's VOUT against the transistors', in % of the
transistors' VOUT above VG, and gain_gohm is the model's transimpedance
(VOUT at -5 pA less VOUT at zero, over 5 pA). The rows model_agreement (at
most 3%) and model_gain_typ (9 to 11 GOhm) are judged at tt_37C_1v20.

VOUT_X10 is compared at one point, the current at which the model's
VOUT_X10 stands 110 mV above VG (the middle of its window), found on a sweep
of the model over that window. x10_error_pct is the model's VOUT_X10 against
the transistors' there, in % of the transistors' VOUT_X10 above VG. Because
any error of VOUT comes ten times onto VOUT_X10, the bench also prints
x10_amp_error_pct, the model's ten-times law applied to the transistors'
VOUT at that point against their VOUT_X10, which judges the amplifier's part
alone. The bench fails if the transistors' VOUT_X10 at that point lies
outside its window.

.. list-table:: Model bench, VOUT, 10 GOhm range, model records run of 2026-12-25 with the wide string (signoff sim of the model bench at each corner, schematic arrays)
   :header-rows: 1

   * - Corner
     - error_pct
     - Model gain
     - Transistor gain
     - Model offset
     - Transistor offset
   * - tt_37C_1v20
     - 0.0015%
     - 9.986 GOhm
     - 9.978 GOhm
     - 10.78 mV
     - 10.82 mV
   * - ss_30C_1v08
     - 0.31%
     - 93.8 GOhm
     - 93.4 GOhm
     - 50.4 mV
     - 50.8 mV
   * - ff_45C_1v32
     - 0.37%
     - 1.2985 GOhm
     - 1.2990 GOhm
     - 3.77 mV
     - 3.73 mV

The transistors now carry the parked wide string in the core. Before it was
there, the same bench read 0.0063% and a transistor gain of 9.979 GOhm with
10.81 mV at tt_37C_1v20, with the model's figures unchanged.

.. list-table:: Model bench, VOUT_X10, the same runs
   :header-rows: 1

   * - Corner
     - Current
     - Model
     - Transistors
     - x10_error_pct
     - x10_amp_error_pct
   * - tt_37C_1v20
     - -0.029 pA
     - 110.0 mV
     - 110.34 mV
     - 0.31%
     - 0.0009%
   * - ss_30C_1v08
     - +0.405 pA
     - 110.0 mV
     - 115.17 mV
     - 4.5%
     - 0.0005%
   * - ff_45C_1v32
     - -5.59 pA
     - 110.0 mV
     - 109.59 mV
     - 0.38%
     - 0.0009%

At ss_30C_1v08 the point lies at +0.4 pA, where the input current cancels
most of the 50 mV zero-input output and VOUT stands only 12 mV above VG. The
model's VOUT is 0.52 mV low there (0.36 mV of it from the zero-input offset),
which VOUT_X10 shows ten times. The amplifier's part is 0.0005%.

.. list-table:: x10_amp with range_divider, block figures of the same runs
   :header-rows: 1

   * - Corner
     - a10
     - voff10
     - vx10_min
     - vx10_max
     - R1
     - R2
   * - tt_37C_1v20
     - 9.9609
     - -0.31 mV
     - 21.0 mV
     - 1.183 V
     - 2.444 MOhm
     - 271.5 kOhm
   * - ss_30C_1v08
     - 9.9692
     - -0.64 mV
     - 12.8 mV
     - 1.063 V
     - 3.104 MOhm
     - 344.9 kOhm
   * - ff_45C_1v32
     - 9.9457
     - +0.31 mV
     - 35.9 mV
     - 1.302 V
     - 1.799 MOhm
     - 199.9 kOhm

R1 holds exactly 9 Ru, so 1 + R1/R2 is 10.000 at every corner. The block
deck returns R2 through 1 kOhm, as the benches feed VG_RET, which puts a10
about 0.37% under ten; x10_amp's own loop gain (82 to 84 dB open loop, x10
bench) takes 0.05 to 0.1% more. The first cut of x10_amp, with an open-loop
gain of about 53 dB and R2 on an ideal VG, read 9.82 to 9.84 here.

With the extracted array in place of the schematic the transistors give
9.995 GOhm and 10.82 mV at tt_37C_1v20 (wakeup bench of the whole run of
2026-12-25). The planted unit-width fault (signoff/faults/unit_width.patch,
the unit typed 6.9 um for 69 um in the generator) moves the model's gain to
66.97 GOhm there, and the faults check of the whole run of 2026-12-25 counts
it caught by model_gain_typ.

The 1 GOhm range is compared in the same way at one point. The model with
WIDE high is swept over VOUT's window (its output at zero input and at a
10 pA probe toward the window give a line, and 40 points run between the
currents at which that line stands 10 and 240 mV above VG), and the current
at which its VOUT stands 110 mV above VG is taken. The whole converter on
transistors runs with range=1 at that current and at zero input.
wide_error_pct is the model's VOUT against the transistors' there, in % of
the transistors' VOUT above VG, and the gains are the transimpedance between
that current and zero input. The bench fails if the transistors' VOUT at
that point lies outside the window. No row judges these figures.

.. list-table:: Model bench, VOUT, 1 GOhm range, the same runs
   :header-rows: 1

   * - Corner
     - Current
     - wide_error_pct
     - Model gain
     - Transistor gain
     - Model offset
     - Transistor offset
   * - tt_37C_1v20
     - -106.2 pA
     - 0.071%
     - 0.9942 GOhm
     - 0.9950 GOhm
     - 4.37 mV
     - 4.37 mV
   * - ss_30C_1v08
     - -9.80 pA
     - 0.20%
     - 9.533 GOhm
     - 9.501 GOhm
     - 16.58 mV
     - 16.67 mV
   * - ff_45C_1v32
     - -837.9 pA
     - 0.0009%
     - 0.1291 GOhm
     - 0.1291 GOhm
     - 1.84 mV
     - 1.80 mV

The bench also prints the wide string's resistance from its unit law
(wide_string_gohm: 1.114, 10.66 and 0.1446 GOhm at the three corners), the
wide well's Cj0 (wide_cj0_ff) and Cf,wide (wide_cf_pf).

Records
-------

``make model-records`` runs the model bench at each corner and then, from
each run's parameters with the extracted array's wiring added, the model's
VOUT transfer curve from -0.1 pA to -50 pA with its nonlinearity, VOUT_X10's
curve over its own window, VOUT's curve in the 1 GOhm range, and the
wake-up at ss_30C_1v08 for 1.6 s. The nonlinearity is taken as in the
linearity bench, over a second sweep that spans outputs 10 to 240 mV above
VG, with the fit over 20 to 200 mV. Every record is a simulation of the
model. The figures below are from one run of ``make model-records`` on
2026-12-25 with the wide string in the model and in the core (the model
records run with the wide string), which exited 0 with every record made.

.. list-table:: VOUT transfer records, model, the model records run with the wide string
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
     - 1.67%
     - 1.61%
     - 60.1 mV
     - 779.6 mV, at the op-amp's swing
   * - ff_45C_1v32
     - 1.39%
     - 1.39%
     - 3.9 mV
     - 68.8 mV

The transistors' nonlinearity is the linearity bench of the whole run of
2026-12-25 on the extracted array, with the string's end still reaching VOUT
through the closed THRU switch of the earlier divider. At ss_30C_1v08 the
output reaches the op-amp's swing near -8 pA, so the model's curve is flat
beyond it.

VOUT_X10's curve takes its currents from its own window at each corner. The
model's VOUT_X10 at zero input and at a probe of 0.1 pA toward the window's
middle give a line, and 40 points are swept between the currents that this
line puts 10 mV and 240 mV above VG. The window's edges are the currents at
20 and 200 mV on the swept curve, and the gain and the ratio of VOUT_X10's
slope to VOUT's (both from the same sweep) are taken between them, as the
range bench takes them on the transistors.

.. list-table:: VOUT_X10 transfer records, model, the same run
   :header-rows: 1

   * - Corner
     - VOUT_X10 at zero input
     - Current at 20 mV
     - Current at 200 mV
     - Gain
     - Ratio to VOUT
     - Nonlinearity
   * - tt_37C_1v20
     - 107.1 mV
     - +0.873 pA
     - -0.932 pA
     - 99.75 GOhm
     - 9.959
     - 0.140%
   * - ss_30C_1v08
     - 502.2 mV
     - +0.498 pA
     - +0.312 pA
     - 971.1 GOhm
     - 9.967
     - 0.162%
   * - ff_45C_1v32
     - 37.9 mV
     - +1.385 pA
     - -12.56 pA
     - 12.91 GOhm
     - 9.943
     - 0.129%

The ratio follows a10 within 0.03%, so in the model it is set by x10_amp
alone. The nonlinearity is the string's own curvature over the 2 to 20 mV
that VOUT spans in this window, since the model's ten-times law is a line
there. Both figures are of the model.

VOUT's curve in the 1 GOhm range (``python3 -m blenaro.model wide FOLDER``)
runs with WIDE high from -1 pA to -500 pA, ten times the span of the 10 GOhm
curve. Its window is swept apart as in the bench's 1 GOhm comparison, and
the gain is the slope between the currents at which VOUT stands 20 and
200 mV above VG, with the nonlinearity over the same sweep. The narrow
string carries the extracted array's wiring as in the other records. The
wide array is not extracted yet, so the wide string has no wiring.

.. list-table:: 1 GOhm transfer records, model, the same run
   :header-rows: 1

   * - Corner
     - VOUT at zero input
     - Current at 20 mV
     - Current at 200 mV
     - Gain
     - Nonlinearity
     - Output at -1 pA
     - Output at -500 pA
   * - tt_37C_1v20
     - 4.37 mV
     - -15.63 pA
     - -197.9 pA
     - 0.9876 GOhm
     - 1.46%
     - 5.4 mV
     - 489.5 mV
   * - ss_30C_1v08
     - 16.58 mV
     - -0.357 pA
     - -19.36 pA
     - 9.473 GOhm
     - 1.57%
     - 26.2 mV
     - 779.5 mV, at the op-amp's swing
   * - ff_45C_1v32
     - 1.84 mV
     - -139.9 pA
     - -1544 pA
     - 0.1282 GOhm
     - 1.39%
     - 2.0 mV
     - 66.5 mV

With both strings in parallel the range's gain is a tenth of the 10 GOhm
range's at every corner (the bench's 1 GOhm gains over its 10 GOhm gains
are 0.0996, 0.102 and 0.0994), so it gives 9.5 GOhm at ss_30C_1v08, and at
ff_45C_1v32 its window needs up to 1.5 nA. The nonlinearity is close to
the 10 GOhm range's (1.46, 1.57 and 1.39% against 1.47, 1.67 and 1.39%),
since both strings have 280 units with the same Vt.

The range bench on transistors (``signoff sim signoff/blenaro.toml range
--corner NAME --at range=1``, 2026-12-25, extracted narrow array and the
wide array's schematic) gives the same window from the converter:

.. list-table:: 1 GOhm range, model against transistors, over the same window
   :header-rows: 1

   * - Corner
     - Gain, model
     - Gain, transistors
     - Nonlinearity, model
     - Nonlinearity, transistors
     - Largest difference of VOUT
   * - tt_37C_1v20
     - 0.9876 GOhm
     - 0.9889 GOhm
     - 1.46%
     - 1.76%
     - 0.23 mV (0.13%)
   * - ss_30C_1v08
     - 9.473 GOhm
     - 9.459 GOhm
     - 1.57%
     - 1.59%
     - 0.57 mV (0.51%)
   * - ff_45C_1v32
     - 0.1282 GOhm
     - 0.1283 GOhm
     - 1.39%
     - 1.38%
     - 0.06 mV (0.18%)

The largest difference is taken at the transistors' sweep points inside the
window, with the model's swept curve interpolated there. At tt_37C_1v20 the
two curves stay within 0.23 mV, but the transistors' sweep scatters from
point to point (second differences of 0.11 mV rms, against 0.014 mV at
ff_45C_1v32), and the worst deviation of the fit, 1.76% at the window's
first point, moves with that scatter. No run at tighter tolerances has
checked this.

The wake-up record drives HOLD, AMP_EN and SHORT at the edges that the
sequencer gives with EN at 1 ms on a 1 kHz clock (two synchroniser cycles,
then 2 cycles of bias, 2 of follow and 90 of settle, read from
rtl/sequencer.sv), and raises READY at the later of the settle count and
the third edge after the settle timer ends. The timer's time comes from the
model bench's block simulation of settle_timer with beta_bias at the same
corner (settle_timer.json in the bench's folder). The final value is the
model's operating point at -5 pA.

.. list-table:: Wake-up at ss_30C_1v08, -5 pA
   :header-rows: 1

   * - Run
     - Settled within 1%
     - READY after EN
     - Error at READY
     - Final output above VG
   * - model, bench and record of 2026-12-26 with the settle timer
       (``signoff sim signoff/blenaro.toml model --corner ss_30C_1v08``,
       then ``python3 -m blenaro.model wakeup`` on its folder with
       ``--wiring``)
     - 248.0 ms
     - 560.5 ms
     - 0.039%
     - 519.5 mV
   * - transistors, extracted array, wakeup bench of the whole run of
       2026-12-26 with the settle timer
     - 281.1 ms
     - 560.5 ms
     - 0.39%
     - 518.2 mV

Both miss the 100 ms row at the slow corner, their final outputs agree
within 0.3%, and both raise READY after the output has settled. The
transistors' 0.39% at READY is the distance between the transient and its
DC level, which with Gear integration stays within 0.5% at this corner
(doc/array_sizing.rst, Slow-corner wake-up attempts). Without the drawn
wiring (mostly 4.6 fF across each unit) the model settles in 200.5 ms
(``python3 -m blenaro.model wakeup`` on the ss_30C_1v08 folder of the
earlier records, without ``--wiring``), so the wiring must be in the
record. The model settles 33 ms sooner than the transistors. It has no
charge injection from SHORT's release, which the transistors put onto WE at
about 10 mV per fC, and its op-amp has one pole where the transistors' has
two and a zero. No run has separated the two causes.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - blenaro.netlists
     - readers of either feedback array, either network's well size,
       range_divider, the core's placement of a block and the sequencer's
       phase lengths; each refuses a netlist that it cannot read whole
   * - blenaro.blocks
     - the block simulations (either reference unit, either string's well
       and cap_cmim, t_switch, miller_opamp, x10_amp with range_divider, and
       settle_timer's time) and the fits that turn them into parameters
   * - blenaro.modeldecks
     - the decks that run the model: fixture, parameter card, settled
       levels and DC sweeps in either range, the window sweeps of VOUT_X10
       and of VOUT in the 1 GOhm range, and a bench run's parameters with
       the drawn wiring added
   * - blenaro.model
     - the model bench (parameters, the whole converter on transistors,
       agreement) and the command line
   * - blenaro.modelrecords
     - the transfer records of both ranges and the wake-up record

The command line is ``python3 -m blenaro.model bench`` under signoff, and
``python3 -m blenaro.model transfer FOLDER``, ``wide FOLDER`` or ``wakeup
FOLDER`` on a bench run's folder, with ``--wiring`` naming the extracted
array.
