Corners, mismatch and crossings
===============================

Every locked row is judged at the corners that the specification names by
the whole run, ``signoff run signoff/blenaro.toml``; its table is in the
README (Results), and the rows that miss stand in signoff/pending. This page
keeps the runs outside CI: the wake-up of the mismatch samples with the
largest offsets, and each block's shortest bench at the crossings of the
specification's ranges. Every figure here is on the extracted feedback array
(doc/layout.rst, Extracted netlist in the converter's benches) with the
op-amps, bias and switches as schematics, unless a line says otherwise.

Wake-up of the offset samples
-----------------------------

signoff draws the mismatch of sample k from seed k, and a run cannot pick
single samples, so ``make wakeup-samples`` runs the wakeup bench on all 30
samples at tt_37C_1v20 and ff_45C_1v32 (``signoff sim corners/samples.toml
wakeup --corner tt_37C_1v20,ff_45C_1v32 --samples 30 -j 4 --out
build/wakeup_samples``). corners/samples.toml holds the row wakeup_samples,
at most 100 ms on every sample; it lies outside signoff/ so that CI does not
run it. The command exits with status 1, because ``--corner`` also puts the
tt-only row function_typ at ff_45C_1v32, where the array is 1.3 GOhm by
design; every other row of the run is met.

The five largest offsets are those of samples 13, 26, 1, 30 and 27 at both
corners, from ``signoff sim signoff/blenaro.toml offset --corner
tt_37C_1v20,ff_45C_1v32 --samples 30 -j 2`` (offset_mv of each sample read
from its run log). Their wake-up:

=======  ===========  =========  ===========  =========  ==========  =========
Sample   Offset (mV)  Settle     Error at     Peak       Gain        Corner
                      (ms)       READY (%)    ratio      (GOhm)
=======  ===========  =========  ===========  =========  ==========  =========
13       1.846        42.12      0.008        1.145      9.972       tt
26       1.693        42.23      0.035        1.139      9.981       tt
1        1.032        41.78      0.014        1.129      9.971       tt
30       0.972        41.92      0.030        1.135      9.995       tt
27       0.949        41.92      0.024        1.119      9.998       tt
13       1.764        10.20      0.014        3.796      1.296       ff
26       1.592        10.21      0.008        3.818      1.298       ff
1        0.961        10.08      0.007        3.821      1.297       ff
30       0.932        10.04      0.011        3.893      1.300       ff
27       0.874        10.18      0.012        3.878      1.300       ff
=======  ===========  =========  ===========  =========  ==========  =========

The offsets are the op-amp's input offset of each sample as the wakeup run
prints it, which equals the offset bench's figure. Over all 30 samples the
wake-up lies between 41.1 and 42.2 ms at tt and between 9.9 and 10.2 ms at
ff; the worst, 42.23 ms, is sample 26 at tt. The peak ratio reaches 1.14 at
tt with mismatch against 1.11 without it. At ff the peak ratio is the
release kick of SHORT's charge against an output only about 10 mV above VG
(doc/failures.rst, Output spikes at the control edges). No sample misses a
row; the slow corner is not run here, because it misses the wake-up row
without mismatch. These are the runs with Gear integration and the 300 ms
record; a first run with the trapezoidal rule and a 106 ms record gave 41.2
to 42.4 ms at tt and 9.8 to 10.4 ms at ff. They came before the settle
timer, and were not run again with it: at tt and ff READY rises at the
90-cycle count either way, because the timer runs about 50 and 6 ms there
with 3.1% sigma by mismatch (timer bench, 30 samples at tt).

Crossings
---------

``make crossings`` runs the linearity, loop, buffer, startup, leakage,
testgain, wakeup, x10 and range benches once at each of five crossings, one
after the other:

- ss transistors at 30 C and 1.32 V: ``signoff sim signoff/blenaro.toml
  BENCH --corner ss_30C_1v08 --at vdd=1.32``
- ss transistors at 45 C and 1.08 V: ``signoff sim signoff/blenaro.toml
  BENCH --corner ss_30C_1v08 --at temp=45``
- ff transistors at 45 C and 1.08 V: ``signoff sim signoff/blenaro.toml
  BENCH --corner ff_45C_1v32 --at vdd=1.08``
- ss transistors, MIM and resistors at their best case (cap and res bcs):
  ``signoff sim corners/crossings.toml BENCH --corner
  ss_30C_1v08_passives_best``
- ff transistors, MIM and resistors at their worst case (cap and res wcs):
  ``signoff sim corners/crossings.toml BENCH --corner
  ff_45C_1v32_passives_worst``

corners/crossings.toml adds the last two corners and lies outside signoff/
so that CI does not run them. The four corners at 30 C and ff at 45 C were
run here as four processes side by side with the same commands. The leakage
bench was run again after its reference unit was moved out of the array's
netlist (below), and the startup and wakeup benches again after the benches
moved to Gear integration and a 300 ms wake-up record (doc/failures.rst,
Trapezoidal drift at the slow corner; Wake-up record ending before the
overshoot). The four phase margin rows are from the loop and buffer benches
after the op-amp's compensation was resized (Phase margin at the ff
crossing, below). The ss crossings' wakeup runs are from 2026-12-26 with the
settle timer as built; the ff crossings' wakeup runs came before it, when
READY rose at the 90-cycle count, as it still does there (the timer runs
about 6 ms at ff). The column at 45 C was run on 2026-12-26: its wakeup,
range and leakage benches with the settle timer as built, the others before
it, because the timer moves no node of the converter's loop. The table holds
the last runs.

=======================  ============  ============  ============  ============  ============
Row (figure)             ss, 1.32 V    ss, 45 C      ff, 1.08 V    ss, passives  ff, passives
                                                                   best          worst
=======================  ============  ============  ============  ============  ============
linearity (%)            1.644         1.592         1.384         1.682         1.386
phase_margin (deg)       103.8         104.3         58.8          107.0         53.3
follow_phase_margin      64.5          59.3          73.6          52.0          67.4
test_phase_margin        96.0          94.6          72.6          89.7          71.8
buffer_phase_margin      135.6         125.6         86.5          130.6         110.1
bias_startup (ms)        0.098         0.098         0.097         0.098         0.097
leakage (fA)             not measured  22.54         22.14         not measured  22.14
test_gain (%)            0.024         0.087         0.000         0.114         0.004
wakeup (ms)              **269.0**     **155.1**     10.6          **311.6**     10.5
function, READY (%)      0.137         0.449         0.016         0.337         0.010
READY after EN (ms)      541.5         233.5         96.5          460.5         96.5
=======================  ============  ============  ============  ============  ============

Figures in bold miss their rows. Each is listed in signoff/pending:

- wakeup at every ss crossing, the slow-corner settling of the wakeup row
  itself (281.1 ms at ss_30C_1v08 in the whole run of 2026-12-26). With MIM and
  resistors at their best case (MIM at 0.9 of typical) the output
  approaches from below and settles last, at 311.6 ms; smaller MIM leaves
  more of the wells' charge to the string. At 45 C the string is 2.4 times
  faster. READY waits for the settle timer at each of them and rises with
  the output within 0.45% of its final level. Before the timer, READY rose
  at 96.5 ms with the output 0.39% off at 1.32 V, 9.03% off with the
  passives at their best case, and 2.80% off at 45 C (doc/failures.rst,
  READY on the slow corner's overshoot at 45 C).
- The function_slow_hot row also takes 45 C at 1.32 V (0.563% with READY
  at 226.5 ms, settling at 160.4 ms), and the same run with the passives at
  their best case gives 0.507% (1.08 V) and 0.580% (1.32 V), with READY at
  192.5 and 186.5 ms after settling at 150.7 and 151.8 ms.
- range1_wakeup with the passives at their best case: its 300 ms record ends
  with the 1 GOhm output 1.01% from its DC level, so settle_ms is not
  measured. At ss_30C_1v08 the same output settles in 65.8 ms (whole run of
  2026-12-26), and in a longer run of that day it stood 0.85 to 0.94% off
  that level from 0.2 s to 0.6 s, a floor of the transient against the
  operating point that was not examined further.
- leakage at the ss crossings at 30 C: not measured. The bench solves at
  reltol = 1e-4 and vntol = 1e-9 V; on the extracted array ngspice finds no
  operating point there, and on the schematic (``--schematic``) it finds one
  that reads 1.5 nA into the input, a point that no run of the converter
  reaches and that was not examined further. At 45 C the 10 GOhm range reads
  22.54 fA, but in the 1 GOhm range the bench finds no operating point, and
  runs of the same bench at 45 C before the settle timer and with the timer
  running read 1.11 nA and 7.5 nA, from operating points that were not
  examined. The leakage rows are judged at ff_45C_1v32, where the junctions
  leak most; at ss the junction leakage is about five times smaller
  (doc/array_sizing.rst, Chosen unit).

The leakage bench first failed at all four crossings, because its reference
unit was the array's own feedback_unit subcircuit, which the extracted array
does not hold. The generator now writes cells/reference_unit.spice, and the
bench includes it.

x10_amp at the crossings
------------------------

x10_amp's loop bench (x10, its gain of ten with range_divider and the 2 pF
VOUT_X10 load, VOUT held 50 mV above VG) was run once at each of the four
crossings at 30 C and at ff and 45 C with the commands above, on 2026-12-25,
after the amplifier's sizes were fixed, and with ss transistors at 45 C on
2026-12-26. ``make crossings`` now includes it.

========================  ============  ============  ============  ============  ============
Figure                    ss, 1.32 V    ss, 45 C      ff, 1.08 V    ss, passives  ff, passives
                                                                    best          worst
========================  ============  ============  ============  ============  ============
phase margin (deg)        73.0          74.4          65.9          70.0          69.6
open-loop gain (dB)       85.3          83.3          80.6          82.1          82.2
slope_gain (10 ideal)     9.9956        9.9675        9.9902        9.9940        9.9918
========================  ============  ============  ============  ============  ============

Every figure meets the range100_phase_margin row (45 degrees) and the
open-loop gain of 80 dB that the ratio needs without a trim. The lowest
gain, 80.6 dB, is at ff transistors and 1.08 V.

Ranges at the crossings
-----------------------

The range bench was run once at each of the crossings at 30 C and at ff and
45 C with the commands above, on 2026-12-25, after the wide string was
drawn, and with ss transistors at 45 C on 2026-12-26, for both ranges that
its rows name (range=1, the wide string in, and range=100, VOUT_X10). Both
arrays are extracted. ``make crossings`` now includes it.

============================  ==========  ============  ==========  ============  ============
Figure                        ss, 1.32 V  ss, 45 C      ff, 1.08 V  ss, passives  ff, passives
                                                                    best          worst
============================  ==========  ============  ==========  ============  ============
1 GOhm gain (GOhm)            9.481       3.979         0.1283      9.486         0.1282
1 GOhm nonlinearity (%)       1.452       1.492         1.389       1.535         1.375
1 GOhm test slope error (%)   0.047       0.0091        0.000042    0.021         0.00070
100 GOhm ratio error (%)      0.304       not measured  0.545       0.492         0.351
100 GOhm nonlinearity (%)     0.319       not measured  0.128       0.280         0.133
100 GOhm test slope (%)       0.038       not measured  0.0024      0.099         0.00061
============================  ==========  ============  ==========  ============  ============

Every measured figure meets its row (2% linearity, 1% test slope and
ratio). With ss transistors at 45 C the 100 GOhm rows are not measured: the
zero-input output there is 106 mV above VG, so VOUT_X10's zero-input level,
ten times that, lies beyond its rail. The bench's probe then does not move
VOUT_X10, and its window search puts its first point at +10.4 nA, which the
bench refuses within 50 mV of a rail. VOUT_X10's window lies at positive
currents there, as at ss_30C_1v08, and the bench does not find it from a
clipped start. This stands in signoff/pending. The grading capacitors of the
wide string were resized after the runs of 2026-12-25, which moves no DC
figure.

Range changes
-------------

The rangechange bench (``signoff sim signoff/blenaro.toml rangechange
--corner NAME``) wakes the converter in the 10 GOhm range, requests RANGE 10
5.5 ms after READY rises and RANGE 00 again 5.5 ms after READY rises once
more, with the sequencer in the same run and both arrays extracted, and ends
20 ms after the third READY. Its current lies midway in the overlap of the
two ranges' windows, picked from operating points at each corner, and each
direction is timed from the request to VOUT within 1% of that range's
settled output above VG. READY falls when the synchronised request restarts
settle and rises at the later of the 90-cycle count and the restarted
settle timer. The figures are from the whole run of 2026-12-26 with the
settle timer (``signoff run signoff/blenaro.toml`` on a clean clone).

====================================  ===========  ===========  ===========
Figure                                tt_37C_1v20  ss_30C_1v08  ff_45C_1v32
====================================  ===========  ===========  ===========
current                               -17.26 pA    -0.947 pA    -145.6 pA
output above VG, 10 and 1 GOhm (mV)   182.1, 21.6  141.8, 25.6  190.9, 20.7
first request after EN                102.0 ms     566.0 ms     102.0 ms
10 to 1 GOhm, to within 1%            33.7 ms      208.9 ms     6.9 ms
1 to 10 GOhm, to within 1%            35.5 ms      309.2 ms     6.7 ms
READY after each request              92.5 ms      557.5 ms     92.5 ms
error when READY rises, 1 GOhm        0.018%       0.21%        0.0067%
error when READY rises, 10 GOhm       0.026%       0.26%        0.0085%
====================================  ===========  ===========  ===========

The range_change row (100 ms) is met at tt_37C_1v20 and ff_45C_1v32. At
ss_30C_1v08 it misses in both directions, while READY after each request
waits for the timer and rises with the output within 0.3%. The return to
the 10 GOhm range settles like that string's wake-up there (281.1 ms in the
same run, the wakeup row, out of reach), because the 10 GOhm string alone
carries the current again and settles over its own R Cw of 566 ms. The
change to 1 GOhm takes 208.9 ms against the 65.8 ms of a wake-up in that
range, because the 10 GOhm string, which stays in, must give up the charge
of its 142 mV and does so at the same pace. The row stands in
signoff/pending with this figure.

Phase margin at the ff crossing
-------------------------------

In normal mode the converter's loop gain at ff falls through one near 1.3 to
2 kHz, where the op-amp's dominant pole and the graded string together give
the loop a dip in phase. With the first compensation (7.5 pF Miller
capacitor, nulling resistor of rppd 0.5 um by 100 um) the loop crossed over
at 1.32 kHz at ff_45C_1v32_passives_worst, at the bottom of that dip, with
44.2 deg against 45 deg. Both passives lower the crossover there: MIM at 1.1
of typical enlarges the Miller capacitor, and rhigh at its worst case lowers
the bias current and with it the input pair's gm. A smaller Miller capacitor
raises the op-amp's gain above its dominant pole by the same ratio, which
lifts the crossover above the dip and raises the dip itself. It costs follow
margin at ss with the passives at their best case, where MIM at 0.9 of
typical shrinks the capacitor further, and a longer nulling resistor gives
that back. The resistor's length is bounded by the readback follower at
ff_45C_1v32, whose 2 pF load lets it cross over on the gain plateau above
the zero (near 7 MHz at 140 um).

Each sizing was run with the loop and buffer benches at the three corners
(``signoff sim signoff/blenaro.toml loop --corner NAME``, and ``buffer``)
and at the four crossings with the commands listed under Crossings, the
op-amp as a schematic and the array extracted. The table gives the lowest of
the four margins (phase_margin, follow_phase_margin, test_phase_margin and
buffer_phase_margin) at each corner, and the loop that sets it: n normal,
f follow, b buffer. MIM is about 1.5 fF/um2 and rppd about 260 Ohm a square
at typical.

===========  ========  =======  =======  =======  =======  =======  =======  =======
Miller cap   Rz rppd   tt       ss       ff       ss,      ff,      ss,      ff,
(um, pF)     (um,                                 1.32 V   1.08 V   best     worst
             kOhm)
===========  ========  =======  =======  =======  =======  =======  =======  =======
70.7, 7.5    100, 52   64.7 f   58.9 f   51.3 n   60.2 f   47.9 n   51.6 f   44.2 n
63.2, 6.0    100, 52   63.6 f   53.1 f   60.2 n   58.5 f   55.4 n   46.2 f   50.3 n
63.2, 6.0    130, 68   69.1 f   59.0 f   60.2 n   63.6 f   55.4 n   52.3 f   50.4 n
60.6, 5.5    130, 68   68.6 f   56.8 f   63.6 n   62.9 f   58.7 n   50.1 f   53.3 n
60.6, 5.5    140, 73   70.4 f   58.6 f   58.8 b   64.5 f   58.8 n   52.0 f   53.3 n
60.6, 5.5    145, 75   71.2 f   59.5 f   55.1 b   65.4 f   58.8 n   52.9 f   53.3 n
===========  ========  =======  =======  =======  =======  =======  =======  =======

The op-amp uses 5.5 pF and 140 um. Its lowest margin is 52.0 deg, the follow
loop at ss with the passives at their best case. The 145 um resistor gains
0.9 deg there, but takes the buffer at ff_45C_1v32 from 58.8 to 55.1 deg,
on a slope of about 0.75 deg per um against 0.2 deg per um for the follow
loop, so the shorter resistor is kept. Every loop of the chosen sizing, in
deg, with the normal-mode crossover:

=====================  ======  ======  ======  ======  ======  ======  ======
Row                    tt      ss      ff      ss,     ff,     ss,     ff,
                                               1.32 V  1.08 V  best    worst
=====================  ======  ======  ======  ======  ======  ======  ======
phase_margin           106.1   103.9   63.6    103.8   58.8    107.0   53.3
crossover (kHz)        2.06    1.34    1.77    1.68    1.65    2.10    1.46
follow_phase_margin    70.4    58.6    76.0    64.5    73.6    52.0    67.4
test_phase_margin      87.5    95.8    69.9    96.0    72.6    89.7    71.8
buffer_phase_margin    121.9   123.1   58.8    135.6   86.5    130.6   110.1
=====================  ======  ======  ======  ======  ======  ======  ======

Below the crossover the normal loop's phase dips to 55.9 deg at ff_45C_1v32
and 51.2 deg at the ff crossing with the passives worst (43.6 deg before).

The compensation carries no DC current and moves no DC figure. Both sizings
read 3.075 mV of offset at 3 sigma of 30 samples (``signoff sim
signoff/blenaro.toml offset --corner tt_37C_1v20 --samples 30``), 0.3241 pA
of input noise (``signoff sim signoff/blenaro.toml noise --corner
tt_37C_1v20``), and the chosen one 0.098 ms of bias start-up at ss_30C_1v08
(``startup`` bench). The wake-up moves little, from ``signoff sim
signoff/blenaro.toml wakeup --corner NAME`` with the 300 ms record on the
extracted array:

===========  ====================  ====================
Corner       7.5 pF, 100 um        5.5 pF, 140 um
===========  ====================  ====================
tt_37C_1v20  41.60 ms, peak 1.11   41.58 ms, peak 1.09
ss_30C_1v08  286.2 ms, 0.32% at    280.8 ms, 0.36% at
             READY                 READY
ff_45C_1v32  10.02 ms, peak 4.04   10.12 ms, peak 4.16
===========  ====================  ====================

The slow corner stays out of reach. The ff peak ratio is the release kick of
SHORT's charge (doc/failures.rst, Output spikes at the control edges).
