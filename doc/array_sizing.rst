Feedback array sizing
=====================

The feedback element is a string of Ns = 280 sg13_lv_pmos units, each with
gate and n-well tied to its electrode-side node, with a cap_cmim across the
string. Every figure below comes from the unit bench on the schematic,
``signoff sim signoff/blenaro.toml unit --corner NAME`` (benches/unit.sp), at
the corner named in the column, unless a line names another run.

Unit measurements
-----------------

Small-signal resistance of a 1 um wide single-finger unit at 0 V, from the
points at -0.1 mV and +0.1 mV, and the off-current density it implies
(I0 = Vt/R):

========  ==================  ==================  ==================
L (um)    tt_37C_1v20         ss_30C_1v08         ff_45C_1v32
========  ==================  ==================  ==================
0.13      1.26 GOhm um        28.9 GOhm um        0.100 GOhm um
0.20      1.92 GOhm um        19.9 GOhm um        0.229 GOhm um
0.30      2.69 GOhm um        21.7 GOhm um        0.358 GOhm um
0.50      4.00 GOhm um        28.8 GOhm um        0.551 GOhm um
========  ==================  ==================  ==================

The same as off-current density: 21.3, 13.9, 9.9 and 6.7 pA/um at tt;
0.91, 1.31, 1.20 and 0.91 pA/um at ss; 273, 120, 77 and 50 pA/um at ff. The
process spread is far wider than the 4 to 6 that the plan assumed. The slow
corner is 23 times the typical resistance at L = 0.13 um and 7 to 10 times at
the longer lengths. Current per micrometre also falls with finger width. A
4.7 um finger at L = 0.3 um gives 3.3 GOhm um against 2.7 GOhm um for a 1 um
device (scratch deck on the same models, three corners), so the array unit is
measured as drawn.

Chosen unit
-----------

L = 0.2 um, W = 69 um in 12 fingers of 5.75 um. L = 0.2 um gives the least
R Cw for a given typical resistance together with L = 0.3 um, and the smaller
of the two wells. The unit bench gives 35.79 MOhm at tt, 342.4 MOhm at ss and
4.648 MOhm at ff (figure ``r_unit_mohm``).

=====================  ===========  ===========  ===========
Quantity               tt_37C_1v20  ss_30C_1v08  ff_45C_1v32
=====================  ===========  ===========  ===========
R = 280 units          10.02 GOhm   95.9 GOhm    1.30 GOhm
well capacitance       20.89 fF     20.75 fF     21.04 fF
well leakage           7.36 fA      3.69 fA      18.60 fA
Cw (wells and wiring)  5.93 pF      5.89 pF      5.97 pF
R Cw                   59 ms        565 ms       7.8 ms
=====================  ===========  ===========  ===========

The well figures are those of the drawn well, 7.88 um by 7.17 um
(doc/layout.rst, Floorplan), from the unit bench (``well_capacitance_ff`` at
0.3 V of reverse bias and ``well_leakage_fa``). About 5 fF of the well
capacitance is the model's fixed corner term. Cw adds about 0.3 fF a node of
extracted wiring to the substrate (doc/layout.rst, Wiring capacitance). The
generator's CW_PF stays at 5.82 pF, the figure of the planned 8.4 um by
6.4 um well with estimated wiring, although the drawn array gives about
5.93 pF. The grading capacitors are sized in units of CW_PF, and the
slow-corner wake-up moves by a factor of two within a few percent of their
scale (Slow-corner wake-up attempts, below), so a 2% rescale of all of them
is a new attempt on transistors, not a bookkeeping change. The capacitors are
therefore kept as tuned and their drawn values in pF are given below.

A first sizing put a 2.61 pF Cf (0.45 Cw) alone across the string. The
graded string below replaces it.

With Cf alone across the string the slow corner does not close. R Cw there
is 565 ms against the 65 ms that the wake-up allows, because R rises 9.6
times while Cw stays, and no choice of L brings it under 65 ms: L = 0.3 um
gives the same R Cw, and L = 0.13 um is twice as slow. The graded string
(Grading capacitors, below) settles in about a sixth of R Cw at that corner
and brings the slow-corner wake-up to about 100 ms.

Slow-corner wake-up attempts
----------------------------

Attempts at ss_30C_1v08, where the wake-up limit is 100 ms and READY must
come with the output within 1%. Each run is ``signoff sim
signoff/blenaro.toml wakeup --corner ss_30C_1v08 --at wake_stop=T``, with
the record T named; a scaled network is a scratch copy of the project with
every capacitor of the generator's network (Cf and the three grading
capacitors) multiplied by one factor s.

1. Choice of L, with Cf alone (this page, Unit measurements): L = 0.2 um and
   0.3 um give the same R Cw; L = 0.13 um is twice as slow.
2. Cf alone (2.61 pF), 280 units, ``make wakeup-long`` (T = 1.6 s, 12.5
   minutes on one core): settle_ms 779.5, ready_error_pct 68.2.
3. Cf alone with a shorter string traded against linearity: 250 units of
   W = 61.8 um, wells 8.4 um by 5.8 um, Cf a 37.5 um square. The same long
   run gives settle_ms 493.0 and ready_error_pct 60.3; at tt_37C_1v20 the
   wake-up is 48.8 ms with 9.87 GOhm, and linearity at ss_30C_1v08 reads
   1.92% against 2%. Not adopted.
4. The graded string on the schematic, before the array was drawn (wiring
   estimated at 0.3 fF a node), T = 0.6 s. The ladder's network (Cf 0.017
   Cw; 0.15, 0.34 and 0.15 Cw after units 81, 137 and 232) gives 339.1 ms.
   Scaled by s:

   ======  ====  =====  =====  =====  =====  =====  =====  =====  =====
   s       1.0   0.95   0.909  0.88   0.86   0.85   0.84   0.82   0.80
   ======  ====  =====  =====  =====  =====  =====  =====  =====  =====
   ms      339.1 238.8  159.1  125.4  109.6  103.1  201.7  230.2  247.1
   ======  ====  =====  =====  =====  =====  =====  =====  =====  =====

   Above s = 0.85 the output approaches from below and enters the band
   late; below it, it overshoots and leaves the band again. At s = 0.85 the
   error at READY is 1.61%. With the VOUT-end capacitor further cut to 0.75
   of the ladder's (the generator's network: Cf 0.0145 Cw; 0.1275, 0.289 and
   0.1125 Cw) the schematic gives 100.8 ms and 1.40% at READY (rerun here
   on the schematic with ``--schematic``); 41.8 ms and a peak of 1.08 at
   tt_37C_1v20, and 10.1 ms at ff_45C_1v32.
5. The generator's network on the extracted array with the trapezoidal
   rule, T = 0.6 s: the output
   crosses its DC final level at READY (ready_error_pct 0.0085, so the
   function row is met), rises to 1.027 times that level and ends the
   record 1.31% above it, so settle_ms is not measured. Scaled by s against
   that network, the extracted array gives:

   =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
   s        0.882    0.918    0.941    0.965    0.982    1        1.012    1.024    1.035    1.059    1.082
   =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
   READY    5.91%    4.02%    2.75%    1.62%    0.74%    0.009%   0.62%    1.13%    1.72%    2.72%    3.71%
   peak     1.066    1.052    1.043    1.036    1.031    1.027    1.024    1.021    1.018    1.015    1.013
   end      1.26%    1.26%    1.21%    1.24%    1.21%    1.31%    1.23%    1.27%    1.20%    1.26%    1.29%
   =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

   ("READY" is the error at READY, "end" the error at 0.6 s, both against the
   DC final level.) Every network ends 1.2 to 1.3% above the DC level,
   because these runs used the trapezoidal rule, which drifts at this
   corner (doc/failures.rst, Trapezoidal drift at the slow corner).
6. ``make wakeup-long`` on the extracted array with the generator's network
   and the trapezoidal rule: T = 1.6 s, about 16 minutes on one core. The output is 0.0085% from the
   DC final level at READY and peaks 2.7% above it at 150 to 200 ms. Taken
   against the step from the zero-current level (read from the record
   here), it sits 1.45% above the level at 0.6 s, 1.41% at 1.0 s and 1.32%
   at 1.4 and 1.6 s; the bench's end_error_pct, taken against the swing
   from VG, reads 1.19. settle_ms is not measured. Against the level where
   the record ends, which the transient holds from 1.4 s on, READY is about
   1.3% low and the output comes within 1% of it between 200 and 300 ms.

7. With Gear integration (the benches' method since, doc/failures.rst,
   Trapezoidal drift at the slow corner), the generator's network on the
   extracted array, T = 0.6 s: settle_ms 282.4, ready_error_pct 0.35,
   peak_ratio 1.020. Scaled by s in scratch copies, T = 0.4 s:

   =======  =======  =======  =======  =======  =======  =======  =======  =======
   s        0.965    0.982    1        1.012    1.024    1.035    1.059    1.082
   =======  =======  =======  =======  =======  =======  =======  =======  =======
   settle   293.9    281.7    282.4    262.3    252.5    215.8    120.2    135.8
   READY    1.26%    0.40%    0.35%    0.96%    1.47%    2.06%    3.05%    4.03%
   peak     1.030    1.024    1.020    1.016    1.014    1.011    1.007    1.004
   =======  =======  =======  =======  =======  =======  =======  =======  =======

   (settle in ms; the s = 1 run is the 0.6 s one.) ``make wakeup-long``
   with Gear on the generator's network (T = 1.6 s, about 13 minutes on a
   shared machine) gives the same settle_ms 282.4, ready_error_pct 0.35 and
   peak_ratio 1.020, and the output holds 0.39 to 0.46% above the DC level
   from 0.6 s to 1.6 s (read from the record, against the swing from VG), so
   with Gear the transient comes to within 0.5% of the level that the bench
   judges against. More capacitance trims
   the overshoot but slows the approach: the shortest wake-up, 120.2 ms at
   s = 1.059, misses the function row with 3.05% at READY, and only s up
   to about 1.012 keeps READY within 1%. The generator keeps s = 1, which
   meets the function row at the three corners and misses the wake-up row at
   ss_30C_1v08 with 282.4 ms.

Slow-corner test-entry attempts
-------------------------------

The test_entry row asks the output within 1% when READY rises again after
TEST is raised in ready, with the 100 pF lead on TEST_IN. Entry returns to
follow, where SHORT holds VOUT at VG for two cycles. The likely mechanism,
read from the circuit and not probed node by node: the grading capacitors
pull their taps down with VOUT by about the whole output step, so for those
two cycles the taps sit well below their neighbours and charge moves
through the units around them; after release the string gives that charge
back at the pace of its own R Cw. At ss_30C_1v08 the output approaches its
level from below (5.5% low 36 ms after release, 2.0% low at
READY). Each run is ``signoff sim signoff/blenaro.toml testentry --corner
ss_30C_1v08 --samples 0`` on the extracted array with Gear integration;
the wake-up rows are those of attempt 7 above, from the same scratch
copies:

=====================  =======  =======  =======  =======
s                      0.965    0.982    1        1.012
=====================  =======  =======  =======  =======
entry_error_pct        1.16     1.65     1.96     2.14
wake-up READY (%)      1.26     0.40     0.35     0.96
wake-up settle (ms)    293.9    281.7    282.4    262.3
=====================  =======  =======  =======  =======

Less grading capacitance shortens the entry but leaves a larger overshoot at
the wake-up, and at s = 0.965, the nearest to the entry limit, the function
row already misses with 1.26% at READY. No scale meets both rows while READY
rises at the fixed count, so the generator keeps s = 1. These runs are
recorded in doc/records/test_entry_attempt_1.rst to _3.rst, one for each
attempt.
READY now also waits for the settle timer, which restarts with the entry,
and the same bench reads 0.38% at ss_30C_1v08 with READY 558.5 ms after
TEST (whole run of 2026-12-26); the row is met at every corner.

The string's resistance rises 9.6 times from tt to ss while its well
capacitance stays, and each unit must stay linear within a millivolt, so the
slow corner sits at the limit even with the graded string. The wakeup row at
ss_30C_1v08 stays in signoff/pending with these figures. The function row
there was met only because the rising output crossed its final level near
the fixed READY; READY now waits for the settle timer (doc/failures.rst,
READY on the slow corner's overshoot at 45 C).

Linearity follows the ideal law at 0.66 (200 mV)/(Ns Vt), which gives 1.80%
at 30 C and 1.72% at 45 C for Ns = 280. The measured unit is slightly more
linear than the law (``asymmetry_2mv_l020_pct`` is 6.8% at tt where the law
gives 7.7%).

Grading capacitors
------------------

Three cap_cmim capacitors from string taps to VOUT carry the wells' charge,
so Cf only closes the loop at high frequency. The ladder below chose the
taps after units 81, 137 and 232 of 280 with 0.15, 0.34 and 0.15 Cw and Cf
at 0.017 Cw. On transistors the generator scales that network by 0.85 and
cuts the VOUT-end capacitor to 0.75 of the ladder's (Slow-corner wake-up
attempts, above), so cells/feedback_gen.py holds Cf 0.0145 Cw and 0.1275,
0.289 and 0.1125 Cw, in units of CW_PF = 5.82 pF. Drawn as squares at
1.5 fF/um2 these are 0.084 pF (7.5 um) for Cf and 0.742, 1.682 and
0.655 pF (22.24, 33.49 and 20.89 um) at the taps, at typical MIM. The string is modelled as an RC ladder of equal sections
with the well capacitance on every inner node, an ideal op-amp holding WE at
the virtual ground, and a current step at WE. The response is exact at
every sample (matrix exponential of the linear system), and settling is the
last exit from the 1% band, counted from the step. A tap that falls between
two ladder nodes is shared between them by distance.

A network is accepted when it meets three constraints. The peak stays at or
below 1.2 times the final output over MIM at 0.9, 1.0 and 1.1 of typical,
with uniform wells and with wells 13% smaller at the VOUT end. Settling with
uniform wells, which stands for tt and ff, stays within 1.2 R Cw over the
same MIM range. Among those networks the slow corner, the worst over the
three MIM scales with the graded wells, is made as short as possible.

The table comes from ``python3 -m blenaro.ladder`` (50 sections, run on the
generator as committed). Times are
in R Cw, capacitances in Cw and tap positions are fractions of the string
from WE. The tt column is at typical MIM, and the last columns show the
peak with the MIM-to-junction ratio 20% off and whether the loop is stable
with Cf alone.

===============================================================  ======  ====  ============  ==================  ====  ===================  ================
Network                                                          Cf/Cw   tt    tt, ff worst  Slow corner, worst  Peak  Peak, ratio 20% off  Without its taps
===============================================================  ======  ====  ============  ==================  ====  ===================  ================
Cf alone                                                         0.45    0.91  1.22          1.28                1.02  1.04
taps at 0.43, 0.60, 0.77 with 0.07, 0.13, 0.22                   0.02    0.27  0.39          0.35                2.27  2.50                 unstable
taps at 0.29, 0.49, 0.83 with 0.15, 0.34, 0.15                   0.017   0.51  0.59          0.51                1.05  1.10                 unstable
generator: nodes 81, 137, 232 of 280 with 0.1275, 0.289, 0.1125  0.0145  0.59  0.59          0.54                1.14  1.25                 unstable
search: taps at 0.24, 0.54, 0.63 with 0.09, 0.23, 0.37           0.01    0.44  0.54          0.44                1.14  1.25                 unstable
===============================================================  ======  ====  ============  ==================  ====  ===================  ================

The generator's row is the ladder's network scaled on transistors (above).
In the ideal ladder it peaks at 1.14, and at 1.25 with the MIM-to-junction
ratio 20% off, past the 1.2 of the constraint; on the extracted array the
wakeup bench reads a peak of 1.11 at tt_37C_1v20 and 1.02 at ss_30C_1v08
in the whole run,
and the largest ratio at ff_45C_1v32 is the release kick (doc/failures.rst,
Output spikes at the control edges).

The same command gives 1.06, 0.91, 1.49 and 3.74 R Cw for Cf alone at 0.3,
0.45, 0.55 and 1 Cw, and finds Cf alone stable from 0.056 Cw. With
``--sections 100`` no figure of the first four rows moves by more than
0.03, and the search ends on taps at 0.23, 0.54 and 0.63 with the same
sizes and Cf.

The search is a compass search over the three positions, the three sizes
and Cf from nine fixed starts, limited to 900 evaluated networks, with Cf
kept at 0.01 Cw or more because charge put on WE reaches VOUT as Q/Cf. Its
best network is 0.07 R Cw faster at the slow corner than the generator's,
but it sits on that floor of Cf and peaks at 1.25 with the ratio 20% off,
against 1.10. The ladder's choice is the network of the third row, which has
the margin on the peak and 70% more Cf. The 0.07 R Cw would not close the
slow corner either, because R Cw there is 557 ms.

The architecture's table (Grading capacitors) reads 0.31 and 0.21 R Cw at
tt for the two tapped rows. Both follow within 0.01 when each tap is
rounded to the nearest ladder node and the third row is read at its first
entry into the band (0.30 and 0.20). That network then overshoots by 1.2%
and leaves the band last at 0.46 R Cw, or by 1.7% and at 0.51 R Cw with the
taps shared between nodes. The peak of 1.20 with the ratio 20% off in the
same table is reached here only with MIM at 0.67 to 0.72 of typical.

Wide string
-----------

The 1 GOhm range switches a second string in beside the first: 280 units of
nine times the unit's gate width, so that each unit sees the same voltage at
ten times the current and the linearity stays the string's. The unit bench
measures the wide unit (621 um in 108 fingers of 5.75 um at L = 0.2 um) and
its drawn well (21.80 um by 20.23 um) beside the 69 um unit:

=============================  ===========  ===========  ===========
Quantity                       tt_37C_1v20  ss_30C_1v08  ff_45C_1v32
=============================  ===========  ===========  ===========
wide unit (r_wide_mohm)        3.977 MOhm   38.05 MOhm   0.5164 MOhm
conductance against the unit   9.00         9.00         9.00
280 wide units                 1.114 GOhm   10.65 GOhm   0.1446 GOhm
with the 10 GOhm string        1.003 GOhm   9.59 GOhm    0.1301 GOhm
well at 0.3 V                  65.30 fF     64.77 fF     65.84 fF
well at VDD - 0.17 V           52.42 fF     53.63 fF     51.28 fF
well leakage                   20.11 fA     8.04 fA      59.82 fA
R Cw, wide string alone        20.5 ms      196 ms       2.7 ms
=============================  ===========  ===========  ===========

The well has 3.1 times the narrow well's capacitance for nine times the
gate, because most of it is perimeter, so the wide string's R Cw is about
0.35 of the narrow one's (Cw 18.40 pF with the extracted wiring; Feedback
array layout, Wide array). A first unit of 36 fingers of 17.25 um in a
square well read only 5.39 times the unit's conductance (doc/failures.rst,
Wide unit in wide fingers).

The wide string has its own Cf, 0.039 Cw (0.72 pF, about nine times the
narrow Cf, so that the zero 1/(2 pi R Cf) stays where it is), and grading
capacitors from the ladder computation with that Cf held
(``python3 -m blenaro.ladder --wide``). The search put two taps at 0.52 of
the string, which the generator joins into one capacitor at node 146 beside
one at node 87. On transistors the slow corner's wake-up in the 1 GOhm range
at -50 pA (``signoff sim signoff/blenaro.toml wakeup --corner ss_30C_1v08
--at range=1``, scratch copies with both grading capacitors scaled) depends
steeply on the network's size, and differently on the wide array's
schematic and on its extraction:

==================================  =====  =====  =====  =====  =====  =====  =====
Scale of both grading capacitors    0.70   0.80   0.85   0.90   1.00   1.15   1.30
==================================  =====  =====  =====  =====  =====  =====  =====
schematic wide array (ms)           100.6  81.7   33.9   53.7   109.3  168.7  215.9
extracted wide array (ms)                         212.5         67.6   106.1
==================================  =====  =====  =====  =====  =====  =====  =====

On the schematic, at 1.0 and above the output approached from below and the
tail of the 10 GOhm string, which carries a tenth of the current and settles
over its own R Cw of 557 ms, held it outside 1% (1.21% at 100 ms and 0.49%
still at 300 ms at 1.0), and below 0.85 the overshoot took its place. The
extraction adds about 84 fF of wiring across each wide unit, between its
source and drain strips (Feedback array layout, Wide array), which the
schematic lacks, and it moves the whole slow-corner record about 1.4% of the
final output upward against the settled level: at 0.85 the extracted record
stood 1.6% above its final level at 100 ms and 0.9% above at 300 ms. The
rows are judged on the extracted arrays, so the generator keeps the search's
network at 1.0: 0.05 Cw (0.92 pF) at node 87 and 0.48 Cw (8.83 pF, two
pieces) at node 146. The minimum is narrow at the slow corner, and both
neighbours tried on the extraction, 0.85 and 1.15, miss the 100 ms row
there.

Input device
------------

The gate bench puts 0.55 V across a 1 um2 sg13_lv_pmos at the fast corner and
45 C and reads 12.8 pA (``gate_current_fa_per_um2``), 3.7 pA at typical. A
scratch sweep on the same models gives 180 fA/um2 already at 50 mV, so no
thin-oxide gate can sit on the electrode node within the 50 fA leakage
limit. The op-amp's input pair and the electrode side of every T-switch are
thick-oxide devices (sg13_hv_pmos and sg13_hv_nmos), which show no gate
current in the kit's models. The input pair is two sg13_hv_pmos of
W = 160 um and L = 1 um, 160 um2 of gate each and 320 um2 in all, sized for
flicker noise (doc/failures.rst, Input noise four times the stretch row);
its offset is 2.14 mV at 3 sigma over 30 samples at tt_37C_1v20 (whole run
``signoff run signoff/blenaro.toml``). The electrode side of each T-switch
is an sg13_hv_nmos of 4 um by 0.45 um in two fingers.

Simulator tolerances
--------------------

Every converter bench integrates with Gear's method, because the trapezoidal
rule drifts at the slow corner (doc/failures.rst, Trapezoidal drift at the
slow corner).

With the array in circuit, ngspice with the kit's PSP model does not find an
operating point at abstol = 1e-17 A. A string of four units already fails,
while units 0.5 um wide converge, so the limit scales with the device
current. Every deck therefore runs at gmin = 1e-15 S and abstol = 1e-15 A.
This departs from abstol at or below 1e-17 A, and the departure stands in
signoff/pending.

The converter benches put ngspice's node 0 at the virtual ground, with vss
0.3 V below it, so that the string nodes and the outputs sit near node 0,
where the solver's voltage tolerance (reltol times the voltage, plus vntol)
is smallest. They run at reltol = 1e-3 and vntol = 1e-6 V: with reltol =
1e-4 and vntol = 1e-9 V the slow corner finds no operating point. The
output steps for -0.5, -1, -1.5 and -2 pA at tt_37C_1v20 read 4.998, 4.994
and 4.996 mV at the tight settings and 5.000, 4.994 and 4.993 mV at the
loose ones, a slope 0.007% apart (scratch runs of the testgain deck, not
kept).

The leakage bench resolves a voltage near a microvolt across the first unit,
so it solves at reltol = 1e-4, vntol = 1e-9 V and gmin = 1e-16 S. Its
figure at ff_45C_1v32 against gmin, from scratch copies of the bench's deck
(``signoff sim signoff/blenaro.toml leakage --corner ff_45C_1v32`` writes the
deck):

=================  ======================
gmin (S)           input_leakage_fa
=================  ======================
1e-15              22.87
1e-16 (the bench)  21.79
1e-17              21.68
=================  ======================

From the bench's gmin the figure moves 0.11 fA when gmin falls tenfold,
under the 1 fA that the architecture asks; from 1e-15 S it would move
1.08 fA, which is why the bench runs at 1e-16 S. abstol at 1e-16 A instead
of 1e-15 A leaves it unchanged (22.87 fA at gmin = 1e-15 S). A 50 fA source
added at the electrode node moves the figure by 50.01 fA, so the method
resolves the current it reports.
