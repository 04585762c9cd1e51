Feedback array layout
=====================

Two blocks are drawn, both by layout/feedback_array.tcl: the 10 GOhm string
feedback_array and the 1 GOhm string feedback_array_wide (Wide array, below).
``make layout`` runs the script in Magic without a display once for each,
with FEEDBACK_STRING set to narrow or wide. The script writes
build/layout/ARRAY.gds and keeps its .mag cells in build/layout/ARRAY/, and
it removes only that array's files before drawing, so the other array's GDS
stays. The script takes the unit count, gate length, finger width, fingers
per device row, device rows, well size and every capacitor (name, top node,
bottom node and side) from ``python3 cells/feedback_gen.py --layout`` (with
``wide`` for the wide string), so the layout follows the generator's tap
list and sizes without a copy of them. The devices come from the kit's own
generators, sg13g2::sg13_lv_pmos and sg13g2::cap_cmim. Nothing in build/ is
committed.

.. image:: img/layout.png

The pictures of both arrays are rendered from their GDS by ``$PYTHON_EXE
doc/layout_plot.py``.

Floorplan
---------

Each unit is one sg13_lv_pmos of 12 fingers of 5.75 um at L = 0.2 um in its
own n-well. The gate contacts run along the top of the device, and an N+ tie
strip above them shares one Metal1 bar with the gates. The even diffusion
strips join that bar, so gate, well and source sit on the unit's
electrode-side node. The odd strips join a second bar below the device, which
is the output-side node. The diffusion contacts cover 40% of each finger
(diffcov 40 in the kit generator), which shortens the strips where the two
nodes run side by side. An extraction of the same drawing with full coverage
gave 18.4 fF from each inner node to its two neighbours, against 9.2 fF now,
and contact resistance does not matter at picoampere currents.

The units stand in rows of 20, all in one orientation, at the 1.8 um well
spacing of NW.b1. The string runs as a serpentine: left to right in even
rows, right to left in odd rows, downward from row to row. Each string node
is one Metal1 link from the lower bar of one unit to the upper bar of the
next, through the well gap or, at a row end, straight across the row gap. The
array uses Metal1 only inside the rows.

Cf and the grading capacitors stand in one cap_cmim column on the left,
ordered along the string and each placed as near its tap's row as the column
allows. Each bottom plate (Metal5) reaches its tap through a via stack at the
tap's link, a Metal3 run along the row, a Metal4 lane in the channel beside
the column and a short Metal5 tab. The top plates join a TopMetal1 spine
between the column and the lanes, which drops through a via stack and a
Metal3 run to s280 at the output end of the last row. A P+ substrate tie
strip runs below the last row.

=============================  ==========================================
Quantity                       Drawn
=============================  ==========================================
unit n-well                    7.88 um by 7.17 um
unit pitch                     9.68 um by 8.97 um
rows                           14 of 20 units
block                          239.32 um by 129.87 um
area                           31,080 um2
=============================  ==========================================

The generator's WELL_X_UM and WELL_Y_UM hold the drawn well, and the layout
script stops if they differ from what it draws. The ddnwpsub junction of each
well in feedback_network therefore has 56.5 um2 and 30.1 um of perimeter,
against 53.8 um2 and 29.6 um for the 8.4 um by 6.4 um well that was planned.
The unit bench measures the drawn well (doc/array_sizing.rst, Chosen unit).

Ports
-----

=============  ============================================================
Port           Net
=============  ============================================================
s0             electrode end of the string (WE), bottom plate of Cf
s1 to s279     string nodes, s81, s137 and s232 carry the grading capacitors
s280           output end (VOUT), every top plate
vss            substrate tie, the only ground that taps the substrate
=============  ============================================================

Every port is a label on Metal1 in the top cell. The schematic lists vss as
the last port of feedback_array although no device uses it, because the
extracted wiring capacitance to the substrate lands on that net.
feedback_network joins it to its own vss, which also carries the ddnwpsub
anodes, so the level above has one substrate ground.

Sign-off
--------

``signoff run signoff/feedback_array.toml -j 1`` signs the array off on its
own. The configuration has the three corners of the specification, the array
bench (benches/array.sp) and an area goal. Its last run here, on the
generator's present taps and sizes, ended in SIGNOFF PASS:

=====================  ==================================================  =======
Check                  Result                                              Time
=====================  ==================================================  =======
drc                    no violation in the kit's KLayout deck              28 s
lvs                    284 devices and 282 ports match                     4 s
pex                    1488 fF of wiring capacitance, no resistors         4 s
spec, array            9.98 GOhm at tt_37C_1v20 (row: 9 to 11 GOhm)        18 s
goals                  31,080 um2 (goal: at most 35,000 um2)               0 s
faults                 grading_tap_shifted caught by lvs                   5 s
=====================  ==================================================  =======

The run shared the machine with four converter simulations, so its times are
longer than on an idle machine (16 s in all on an earlier idle run).
The extraction is
capacitance only, since Magic's IHP extraction has no wire resistance.

The array bench holds the electrode end at the virtual ground, the substrate
0.3 V below it, and takes the string's resistance from the output at -10 mV
and +10 mV, so the wells' leakage cancels. It runs feedback_network, so the
junctions are included. ``signoff sim signoff/feedback_array.toml array
--corner NAME`` gives, on the extracted array and with ``--schematic`` on the
schematic:

=============  =========  ==========
Corner         Extracted  Schematic
=============  =========  ==========
tt_37C_1v20    9.99 GOhm  10.01 GOhm
ss_30C_1v08    91.2 GOhm  93.2 GOhm
ff_45C_1v32    1.30 GOhm  1.30 GOhm
=============  =========  ==========

The extraction adds only capacitance, which cannot move a DC figure. The 2%
at ss_30C_1v08 comes from the devices' junction areas and perimeters, which
the extraction takes from the drawing and the schematic from w and ng, at a
corner where the junction leakage is about nine times the signal current.
The bench runs at the converter's tolerances (reltol 1e-3), because tighter
ones find no operating point at that corner on the extracted array.

Wiring capacitance
------------------

``python3 doc/layout_wiring.py`` reads build/extracted/feedback_array.spice
after the extraction above and sums, for each string node, the wiring
capacitors to the substrate (vss), to its two neighbouring nodes and to
every other net, in fF:

=====================  =========  ==========  =====  =====
Nodes                  Substrate  Neighbours  Other  Total
=====================  =========  ==========  =====  =====
inner nodes, minimum   0.23       8.96        0.00   9.22
inner nodes, median    0.29       9.17        0.34   9.80
inner nodes, maximum   0.58       9.58        0.74   10.21
s0                     2.44       4.55        0.96   7.95
s81                    7.54       9.42        3.09   20.04
s137                   18.90      9.59        11.80  40.28
s232                   9.13       9.59        5.93   24.65
s280                   17.45       4.41       8.71   30.57
=====================  =========  ==========  =====  =====

The inner nodes are all but s0, s280 and the three taps. Their wiring to the
substrate is about 0.3 fF, near the estimate of 0.3 fF that the generator used before the
array was drawn, because most of their metal lies over their own well. The
larger part is about 4.6 fF across each unit, between
its two bars' strips, in parallel with the device's own overlap and junction
capacitance. At the taps the Metal5 bottom plate adds its area capacitance to
the substrate (18.9 fF under the 33.49 um plate of s137). Between each bottom
plate and s280 there are 1.0 to 3.6 fF beside the MIM itself. All wiring
capacitors of the array add up to 1488 fF. The extracted
netlist holds these capacitors as drawn, so benches that take it need no
estimate.

Extracted netlist in the converter's benches
---------------------------------------------

signoff/blenaro.toml gives feedback_array its layout and, as its
extracted netlist, build/extracted/feedback_array_merged.spice (``make
extracted``). That file is Magic's extraction from ``signoff extract
signoff/feedback_array.toml feedback_array`` with the 12 fingers of each
unit joined into one sg13_lv_pmos of w = 69 um and ng = 12 by
layout/merge_fingers.py, the same merge of parallel devices that LVS makes.
The fingers' diffusion areas and perimeters are summed on each side and every
wiring capacitor is copied unchanged, so the netlist keeps Magic's 1131
capacitors.

Magic writes each finger as its own device, 3,360 PSP instances against the
schematic's 280. With each finger the wake-up at tt_37C_1v20 took 5 minutes
of one core and read settle_ms 38.2, ready_error_pct 0.50 and gain_gohm
10.04; with the fingers merged it took 1.3 minutes and read 41.5, 0.0008
and 10.00, against 41.8 ms on the schematic (``signoff sim
signoff/blenaro.toml wakeup --corner tt_37C_1v20``, once with Magic's
netlist and once with the merged one). The merged netlist agrees with the
schematic. A finger carries about 0.4 pA at -5 pA of input, so the solver's
abstol of 1e-15 A is 0.24% of its current against 0.02% for a merged unit,
which is the likely cause of the unmerged netlist's difference; no run has
isolated it. At ss_30C_1v08 the unmerged netlist did not finish the wake-up
bench with a 0.6 s record, nor the testentry bench, in their 20 minutes.

Planted fault
-------------

signoff/faults/grading_tap_shifted.patch joins the second grading capacitor
along the string to the node one unit nearer the output (s138 instead of
s137), and ``make -B layout`` redraws both arrays in the copy. LVS reports that
s137 lacks one cap_cmim bottom plate and s138 has one more, so the fault is
caught by the lvs check of signoff/feedback_array.toml.

Wide array
----------

feedback_array_wide is the string of the 1 GOhm range: 280 units, each one
sg13_lv_pmos of w = 621 um in 108 fingers at L = 0.2 um with gate, source
and well on its electrode-side node, its own Cf and the grading capacitors
xcg87 and xcg146. The fingers stay at 5.75 um, because wider fingers conduct
less per micrometre in the kit's model, so each unit is three rows of 36
fingers from the kit's generator in one n-well.

.. image:: img/layout_wide.png

Unit
~~~~

The middle device row is drawn upside down, so each pair of rows shares one
bar. The top row has its gate contacts at the top, with the unit's only N+
tie above them on the same Metal1 bar, as in the narrow unit. The top and
middle rows share one drain bar, and the middle and bottom rows share one bar
over both rows' gate contacts. The shared drain bar stops short of the first
source strip, which runs on from the top row into the middle row and so joins
the two near bars. The two drain bars are joined by a Metal1 strap just
outside the well on the right, 0.2 um past the ends of the near bars. The
unit uses Metal1 only, and its near node (gates, sources and tie) and its far
node (drains) are each one piece.

The floorplan is the narrow array's: rows of 20 units at the 1.8 um well
spacing, the serpentine, one Metal1 link for each string node, the capacitor
column on the left and the substrate tie below the last row. The link of a
node inside a row runs the unit's whole height in the well gap, from the
bottom drain bar of one unit to the top near bar of the next.

=============================  ==========================================
Quantity                       Drawn
=============================  ==========================================
unit n-well                    21.80 um by 20.23 um
unit pitch                     23.60 um by 22.03 um
rows                           14 of 20 units
block                          559.86 um by 312.71 um
area                           175,074 um2
=============================  ==========================================

The generator's WIDE_WELL_X_UM and WIDE_WELL_Y_UM hold the drawn well, the
script stops if they differ, and the unit bench measures the same well
(xwell_wide and xwell_top_wide). The ports are the narrow array's, with the
taps at s87 and s146.

Capacitors
~~~~~~~~~~

The capacitors are fractions of the generator's WIDE_CW_PF (below), at
1.5 fF/um2:

==========  =====  ===========  ===========  ===============================
Capacitor   Tap    Part of Cw   Capacitance  Drawn
==========  =====  ===========  ===========  ===============================
xcf         s0     0.039        0.72 pF      21.87 um square
xcg87       s87    0.05         0.92 pF      24.77 um square
xcg146_0/1  s146   0.48         8.83 pF      two of 76.73 um by 38.37 um
==========  =====  ===========  ===========  ===============================

MIM.g allows at most 5625 um2 of MIM in one device, a 75 um square. The
generator writes a larger capacitor as equal pieces of its side by a share
of its length (named with _0, _1 and so on), and the script draws those
pieces stacked in the column, each with its own Metal5 tab from the
capacitor's lane and its own TopMetal1 bar to the spine, so the schematic
and the layout hold the same devices.

Cw
~~

Cw is the wide string's well and wiring capacitance at tt_37C_1v20, made as
CW_PF is for the narrow string (Feedback array sizing, Chosen unit):

===================================================  ===========
Part                                                 tt_37C_1v20
===================================================  ===========
one drawn well at 0.3 V (wide_well_capacitance_ff)   65.30 fF
280 wells                                            18.285 pF
extracted wiring from s0 to s280 to the substrate    0.113 pF
Cw, WIDE_CW_PF                                       18.40 pF
===================================================  ===========

The well figure is from ``signoff sim signoff/blenaro.toml unit --corner
tt_37C_1v20``, which also gives 52.42 fF at the output end
(wide_well_capacitance_top_ff) and 20.11 fA of leakage a well
(wide_well_leakage_fa). The wiring is the sum of the substrate column of
``python3 doc/layout_wiring.py build/extracted/feedback_array_wide.spice``.
The capacitors were then drawn at their new sides and extracted again, which
moved the wiring from 115.0 fF to 112.9 fF and left Cw at 18.40 pF.

Magic gives no capacitance to the substrate on any node inside the string,
only on s0, the taps and s280, which carry metal outside the rows. The cause
was not isolated: trial extractions of six-unit strings gave zero on single
nodes of the narrow unit too, once drawn in three rows and once at a row
end. An estimate from the extraction's own Metal1 figures to the substrate
(35.0 aF/um2 and 39.6 aF/um of edge), over the 10.95 um2 and 75.9 um of edge
of Metal1 outside the wells for each node, is at most 3.4 fF a node, or
0.95 pF for the string (5% of Cw), and less in fact because the link and the
drain strap beside it share their fringe. The same estimate gives 1.07 fF a
node for the narrow string, where Magic gives about 0.3 fF. The grading holds
to about 20%, so the generator keeps the extracted figure, as for the narrow
string.

From the same extraction, in fF:

=====================  =========  ==========  =====  ======
Nodes                  Substrate  Neighbours  Other  Total
=====================  =========  ==========  =====  ======
inner nodes, minimum   0.00       83.05       0.00   83.44
inner nodes, median    0.00       83.68       0.91   84.71
inner nodes, maximum   0.00       86.78       2.34   87.70
s0                     3.48       41.57       2.13   47.19
s87                    8.70       84.60       11.37  104.66
s146                   60.33      86.80       28.93  176.06
s280                   40.39      42.09       15.12  97.60
=====================  =========  ==========  =====  ======

The 84 fF to the neighbours lies across each unit, between its 57 source
strips and 54 drain strips, in parallel with the device. All wiring
capacitors of the wide array add up to 12,057 fF.

Sign-off
~~~~~~~~

``signoff run signoff/feedback_array_wide.toml -j 1`` signs the wide array
off on its own, with the three corners of the specification, a bench of its
own (benches/array_wide.sp), an area goal and a planted fault. Its bench is the
narrow array's bench with a ddnwpsub of the generator's wide well on every
unit in place of feedback_network, because feedback_network_wide also carries
the range's switches. The run of 2026-12-25 ended in SIGNOFF PASS:

=====================  ===================================================  =======
Check                  Result                                               Time
=====================  ===================================================  =======
drc                    no violation in the kit's KLayout deck               192 s
lvs                    283 devices and 282 ports match                      46 s
pex                    12,057 fF of wiring capacitance, no resistors        46 s
spec, array_wide       1.1224 GOhm at tt_37C_1v20 (row: 1.0 to 1.25 GOhm)   166 s
goals                  175,074 um2 (goal: at most 200,000 um2)              0 s
faults                 wide_tap_shifted caught by lvs                       45 s
=====================  ===================================================  =======

The run shared the machine with a run of signoff/feedback_array.toml and
other jobs.

The row is judged at tt_37C_1v20 only. The wide string is sized for about
1.11 GOhm there, so that with the 10 GOhm string beside it the range reads
1 GOhm, and its resistance is not held over corners. The bench figure
(``signoff sim signoff/feedback_array_wide.toml array_wide --corner NAME``)
on Magic's netlist, on the same netlist with the fingers merged (a copy of
the configuration that names build/extracted/feedback_array_wide_merged.spice
as the extracted netlist) and on the schematic:

=============  ============  ===========  ==========
Corner         Per finger    Merged       Schematic
=============  ============  ===========  ==========
tt_37C_1v20    1.1224 GOhm   1.1139 GOhm  1.1107 GOhm
ss_30C_1v08                  10.56 GOhm   10.65 GOhm
ff_45C_1v32                  0.1446 GOhm  0.1446 GOhm
=============  ============  ===========  ==========

Magic's netlist holds 30,240 PSP instances and takes about 3 minutes a
corner on one core, so only the row's corner was run on it. It reads 0.8%
above the merged netlist, and the same run with abstol 1e-17 A gives the
same figure, so the solver's current tolerance is not the cause; no run has
isolated it. The merged netlist and the schematic differ by the junction
areas, as for the narrow array.

``make extracted`` also writes build/extracted/feedback_array_wide_merged.spice,
Magic's extraction with the 108 fingers of each unit merged into one device
of w = 621 um and ng = 108 by layout/merge_fingers.py. signoff/blenaro.toml
gives feedback_array_wide no layout yet, so the converter's benches still
simulate the wide string's schematic.

signoff/faults/wide_tap_shifted.patch joins xcg87 to s88 instead of s87 when
the wide array is drawn, and ``make -B build/layout/feedback_array_wide.gds``
redraws it in the copy. LVS reports that s87 lacks one cap_cmim bottom plate
and s88 has one more, so the fault is caught by the lvs check of
signoff/feedback_array_wide.toml.
