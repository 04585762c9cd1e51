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
to 42.4 ms at tt and 9.8 to 10.4 ms at ff.

Crossings
---------

``make crossings`` runs the linearity, loop, buffer, startup, leakage,
testgain and wakeup benches once at each of four crossings, one after the
other:

- ss transistors at 30 C and 1.32 V: ``signoff sim signoff/blenaro.toml
  BENCH --corner ss_30C_1v08 --at vdd=1.32``
- ff transistors at 45 C and 1.08 V: ``signoff sim signoff/blenaro.toml
  BENCH --corner ff_45C_1v32 --at vdd=1.08``
- ss transistors, MIM and resistors at their best case (cap and res bcs):
  ``signoff sim corners/crossings.toml BENCH --corner
  ss_30C_1v08_passives_best``
- ff transistors, MIM and resistors at their worst case (cap and res wcs):
  ``signoff sim corners/crossings.toml BENCH --corner
  ff_45C_1v32_passives_worst``

corners/crossings.toml adds the last two corners and lies outside signoff/
so that CI does not run them. The four corners were run here as four
processes side by side with the same commands. The leakage bench was run
again after its reference unit was moved out of the array's netlist (below),
and the startup and wakeup benches again after the benches moved to Gear
integration and a 300 ms wake-up record (doc/failures.rst, Trapezoidal drift
at the slow corner; Wake-up record ending before the overshoot); the table
holds those last runs.

=======================  ===========  ===========  ===========  ===========
Row (figure)             ss, 1.32 V   ff, 1.08 V   ss, passives ff, passives
                                                   best         worst
=======================  ===========  ===========  ===========  ===========
linearity (%)            1.644        1.384        1.682        1.386
phase_margin (deg)       103.7        47.9         107.0        **44.2**
follow_phase_margin      60.2         72.3         51.6         63.1
test_phase_margin        95.9         67.3         89.6         66.4
buffer_phase_margin      119.3        130.5        119.1        127.8
bias_startup (ms)        0.098        0.097        0.098        0.097
leakage (fA)             not measured 22.14        not measured 22.14
test_gain (%)            0.024        0.000        0.114        0.004
wakeup (ms)              **278.6**    10.6         not measured 10.5
function, READY (%)      0.388        0.016        **9.03**     0.010
=======================  ===========  ===========  ===========  ===========

Figures in bold miss their rows. Each is listed in signoff/pending:

- phase_margin at ff transistors with MIM and resistors at their worst case:
  44.2 deg against 45 deg (lowest 43.6 deg, crossover 1.3 kHz). At
  ff_45C_1v32 the margin is 51.3 deg (crossover 1.6 kHz) and at 1.08 V
  47.9 deg; which of the passives takes the margin at the crossing was not
  isolated by a run. Not mended
  here: the margin is set by the Miller compensation and the grading
  network together, and a change to either moves the slow-corner wake-up.
- wakeup at ss transistors and 1.32 V: 278.6 ms, the overshoot of the
  slow corner itself (282.4 ms at ss_30C_1v08; doc/array_sizing.rst,
  Slow-corner wake-up attempts), with 0.39% at READY.
- wakeup and function at ss transistors with MIM and resistors at their
  best case (MIM at 0.9 of typical): the output is 9.03% from its final
  level at READY and 1.10% (end_error_pct) at the end of the 300 ms record,
  so settle_ms is not measured. Smaller MIM leaves more of the wells' charge
  to the string, so the output approaches from below more slowly.
- leakage at both ss crossings: not measured. The bench solves at
  reltol = 1e-4 and vntol = 1e-9 V; on the extracted array ngspice finds no
  operating point there, and on the schematic (``--schematic``) it finds one
  that reads 1.5 nA into the input, a point that no run of the converter
  reaches and that was not examined further. The
  leakage row is judged at ff_45C_1v32, where the junctions leak most; at
  ss the junction leakage is about five times smaller (doc/array_sizing.rst,
  Chosen unit).

The leakage bench first failed at all four crossings, because its reference
unit was the array's own feedback_unit subcircuit, which the extracted array
does not hold. The generator now writes cells/reference_unit.spice, and the
bench includes it.
