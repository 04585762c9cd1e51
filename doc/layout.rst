Feedback array layout
=====================

The feedback array is the only drawn block. ``make layout`` runs
layout/feedback_array.tcl in Magic without a display, and the script writes
build/layout/feedback_array.gds and its .mag cells. The script takes the unit
count, gate length, finger width, finger count, well size and every capacitor
(name, top node, bottom node and side) from ``python3 cells/feedback_gen.py
--layout``, so the layout follows the generator's tap list and sizes without
a copy of them. The devices come from the kit's own generators,
sg13g2::sg13_lv_pmos and sg13g2::cap_cmim. Nothing in build/ is committed.

.. image:: img/layout.png

The picture is rendered from that GDS by ``$PYTHON_EXE doc/layout_plot.py``.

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
s137), and ``make -B layout`` redraws the array in the copy. LVS reports that
s137 lacks one cap_cmim bottom plate and s138 has one more, so the fault is
caught by the lvs check of signoff/feedback_array.toml.
