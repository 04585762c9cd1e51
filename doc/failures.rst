Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

Unit resistance read at half its value
--------------------------------------

The first unit bench divided the current step between -1 mV and +1 mV by
1 mV, so every unit resistance came out at half its value. The first array,
sized from it with 8 fingers of 4.7 um at L = 0.3 um, measured 25 GOhm where
10 GOhm was intended (schematic, in a scratch run of that first array, not
kept). The bench now takes the step between -0.1 mV and
+0.1 mV over 0.2 mV and also measures the array's own unit as drawn, because
current per micrometre falls with finger width as well.

Thin-oxide gates on the electrode node
--------------------------------------

The plan placed a 1 um2 thin-oxide input pair on the electrode node, expecting
tens of fA/um2 of tunnelling. The gate bench reads 12.8 pA/um2 at the fast
corner and 45 C with 0.55 V across the oxide (``signoff sim
signoff/blenaro.toml unit --corner ff_45C_1v32``), and a scratch sweep reads
180 fA/um2 at 50 mV. A minimum thin-oxide NMOS switch with its gate at 0 V
and both ends at 0.3 V leaks 26 fA through its overlap at ff_45C_1v32 (a
scratch run, not kept). The input pair and
the electrode side of every T-switch are now thick-oxide devices, which leak
under 1 fA.

No operating point at abstol = 1e-17 A
--------------------------------------

The first array run did not converge. ngspice stepped gmin and the sources,
both failed, and it fell back to a transient operating point with the string
nodes near 0 V and nanoamperes through the array, which looked like a result.
The PSP model of a 69 um unit cannot meet abstol = 1e-17 A, while narrow
units can. Decks now run at abstol = 1e-15 A; doc/array_sizing.rst
(Simulator tolerances) gives the other settings and records the check of the
leakage figure against them.

Linearity sweep short of the window
-----------------------------------

The linearity bench first set its sweep from the gain between zero and
-1 pA, measured from the output at zero current. In that bench's first run
at tt_37C_1v20 the zero-input output sat about 20 mV above the virtual ground (the wells' leakage through the string
and the op-amp's offset), and the small-signal gain near zero is about 10%
above the mean, so the sweep began below 20 mV and ended below 200 mV, and
the fit refused it. The sweep is now set from the output above the virtual
ground and runs from 10 mV to 240 mV.

Co-simulation runs once a session
---------------------------------

The first wake-up bench took its settled operating points before the
transient. d_cosim starts its Icarus image at the first analysis and cannot
start it again ("This VVP simulation has already run and can not be
reused"), so the transient ran with the sequencer outputs stuck. The
transient now runs first, and the two settled operating points follow it
with the ready state forced by series sources that are at zero during the
transient.

No operating point of the slow-corner loop at reltol = 1e-4
-----------------------------------------------------------

At ss_30C_1v08 the loop bench found no DC operating point for the 96 GOhm
string at reltol = 1e-4. ngspice fell back to a transient operating point
that left the string nodes uncharged, and the AC loop around it was wrong.
The loop bench, which needs each node only to a millivolt, now solves its
operating point at reltol = 1e-3; the three loops then converge at every
corner (``signoff sim signoff/blenaro.toml loop --corner ss_30C_1v08``).

Follow loop at 31 degrees
-------------------------

In follow the op-amp drives the 20 pF electrode through SHORT in unity
feedback. With a 2.5 pF Miller capacitor and a 4 uA output stage the loop
crossed over at 0.28 MHz with 30.7 deg of phase margin at ss_30C_1v08,
against 45. Widening SHORT from 1 um to 160 um moved the margin only from
34 deg to 41 deg: the cause is the output pole, gm of the sink over 22 pF,
near the crossover, not the switch. The Miller capacitor is now 7.5 pF and
the nulling resistor about 52 kOhm (rppd, 200 squares), whose zero gives
back the lag of the loaded output pole: follow margin 60.2 deg at the slow
corner, 76.2 deg at tt_37C_1v20 and 82.2 deg at ff_45C_1v32, with the normal
loop at 92 deg or more and the 2 pF readback follower at 92 deg or more
(``signoff sim signoff/blenaro.toml loop`` and ``buffer`` at each corner).
A larger resistor (200 um long) gave the follow loop more margin, but let
the 2 pF follower cross over at 11.6 MHz with 48.8 deg at the fast corner,
because its gain above the zero, gm of the input pair times Rz, stayed
above one.
Both were resized later for the converter loop at the ff crossing (Phase
margin at the ff crossing, below).

Phase margin at the ff crossing
-------------------------------

At ff transistors with MIM and resistors at their worst case
(ff_45C_1v32_passives_worst) the converter loop read 44.2 deg against 45 deg
in normal mode, crossing over at 1.32 kHz (``signoff sim
corners/crossings.toml loop --corner ff_45C_1v32_passives_worst``, extracted
array). The loop's phase dips near 1.3 kHz, where the op-amp's dominant pole
meets the graded string's lag, and the worst-case passives put the crossover
at the bottom of that dip: MIM at 1.1 of typical enlarges the Miller
capacitor, and rhigh at its worst case lowers the bias and the input pair's
gm. The Miller capacitor is now 5.5 pF and the nulling resistor 140 um of
rppd (about 73 kOhm), so the crossover there moves to 1.46 kHz with
53.3 deg, and the lowest margin of the converter, follow and buffer loops
over the three corners and four crossings is 52.0 deg, the follow loop at
ss with the passives at their best case. The sizings tried are in
doc/corners.rst (Phase margin at the ff crossing). The grading network is
unchanged.

DC figures solved to 30 uV only
-------------------------------

The test-mode slope error read 1.33% at tt_37C_1v20 against 1%, and the
steps of the output between -0.5, -1, -1.5 and -2 pA came out 5.52, 4.76
and 5.22 mV, with the -0.5 pA point 50 uV apart on two runs. The cause was
the simulator, not the test path: ngspice holds each node to reltol times
its voltage, and with node 0 at vss the string nodes near 0.3 V were solved
to 30 uV. Tightening reltol alone stopped the operating point converging.
The benches that share the converter fixture now put node 0 at the virtual
ground with vss {vg} below it, so the string nodes near 0 are solved to
vntol; the steps then read 4.998, 4.994 and 4.996 mV, repeatably, and the
slope error is 0.002% (``signoff sim signoff/blenaro.toml testgain --corner
tt_37C_1v20``). The same change moved the typical gain that this run
prints as normal_gain_gohm from 10.33 to 9.99 GOhm.

Input noise four times the stretch row
--------------------------------------

The first op-amp gave 0.81 pA rms from 0.1 Hz to 1 kHz at tt_37C_1v20
against the 0.2 pA stretch row. The input current density rose as 1/f
times f, the signature of the op-amp's flicker voltage noise across the
20 pF electrode, and it did not change with the input current, so the
array was not its source. The mirror went from 8 to 128 um2 a device
(0.50 pA), the input pair from 40 to 160 um2 a device (0.35 pA). A further
doubling of either gives 0.32 to 0.34 pA, so the stretch row stays missed
(``signoff sim signoff/blenaro.toml noise --corner tt_37C_1v20``).

Systematic offset after the mirror grew
---------------------------------------

With the larger mirror the second stage no longer ran at four times the
mirror's current density, and the nominal offset rose to 2.8 mV at
tt_37C_1v20. The sink is now W/L 32 against the mirror's 8, and the
nominal offset is 0.41 mV (``signoff sim signoff/blenaro.toml offset
--corner tt_37C_1v20 --samples 0``).

Wake-up at the slow corner
--------------------------

At ss_30C_1v08 the output needs 779.5 ms to come within 1% against the
100 ms row, and READY rises with the output 68% from final (``make
wakeup-long``, on the schematic). The cause is
the array: its resistance rises 9.6 times from tt while the well
capacitance stays, so R Cw is 557 ms. Three attempts are recorded in
doc/array_sizing.rst (Slow-corner wake-up attempts); none closes it under
the linearity row, and both rows stay in signoff/pending with their best
figures.

Settled levels taken while the sequencer could not run
------------------------------------------------------

The wake-up bench first took its settled operating points after the
transient in the same circuit, with series sources forcing the ready state.
d_cosim cannot start its Icarus image twice in one session and warned of
mismatched input and output counts, which voids the run. The check of the
forced state also read ``>`` as an output redirect and wrote a stray file.
The settled points are now taken on a second circuit, written by
benches/settled_deck.sh from the same deck without the sequencer and with
its outputs held at the ready state.

Output spikes at the control edges
----------------------------------

The wake-up plot of the first circuit showed VOUT about 8 mV above VG at
3.5 ms and 8.5 ms, while HOLD and SHORT tie it to VG. A scratch copy of the
wake-up deck at tt_37C_1v20, saving every step on a 20 us grid with the
control nets and the op-amp's first-stage output, shows two spikes and no
step. At the bias enable (3.51 ms) the first-stage output rises from ground
to 0.14 V and couples through the 7.5 pF Miller capacitor into VOUT while the
output stage is still off. VOUT peaks 7.3 mV above VG and WE 3.4 mV, both
back within 50 uV of VG in 26 us and within 0.03 uV before follow. At the
start of follow (AMP_EN high and HOLD open on the same edge) VOUT peaks
6.4 mV above VG and settles to the follower's own offset (0.42 mV) in 3 us.
The 100 us grid of the saved record caught one point of each. Neither
leaves charge on WE, so they are left as they are.

The charge that does reach the output is that of SHORT's WE-side device at
release. WE steps 0.12 mV down when SHORT opens, about 2.3 fC on the 20 pF
electrode, and the loop moves it onto Cf, a kick of about 23 mV at VOUT
(23 mV at 0.18 ms after release at tt_37C_1v20). The kick has the sign of
the output at -5 pA, so it shortens the wake-up there, and it decays with
the string like the signal. At ff_45C_1v32 the final output above VG is
only about 10 mV, so the kick sets the wake-up bench's peak_ratio (3.9), not
an overshoot of the grading network.

Trapezoidal drift at the slow corner
------------------------------------

The wakeup bench judges the output against a final level from a DC operating
point of the same circuit held in the ready state (benches/settled_deck.sh).
On the extracted array at ss_30C_1v08 every wake-up with a 0.6 s record
ended 1.2 to 1.3% above that level, whatever the grading capacitors
(doc/array_sizing.rst, Slow-corner wake-up attempts), and the 1.6 s record
held 1.3% above it from 1.4 s on. In a scratch copy of the bench's settled
circuit at -5 pA, a transient started from the DC point drifts with the
benches' trapezoidal integration: VOUT rises 5.4 mV in 0.2 s and 7.5 mV in
0.4 s (1.6% of the output step) on the extracted array, and 4.1 mV in 0.3 s
on the schematic, while the nodes near WE stay within 20 uV. The DC level
itself holds within 0.2 mV for vntol from 1e-6 to 1e-9 V, reltol 1e-3 or
3e-4 and abstol 1e-15 or 1e-16 A; abstol 1e-16 A in the transient still
drifts 5.9 mV in 0.4 s, and chgtol 1e-20 C or trtol 1 change nothing. With
Gear integration (method=gear) the same transient moves 0.3 mV in 0.1 s and
0.7 mV in 0.2 s. The drift is therefore the trapezoidal rule's, on a string
of 93 GOhm whose wells leak 3.7 fA each and hold the output 51 mV above VG at
zero input.

Every transient bench now runs with method=gear (signoff/blenaro.toml,
[spice] options). With it the wake-up at ss_30C_1v08 overshoots by 2.0% at
150 ms and comes back inside 1% at 282 ms, with 0.35% at READY; at
tt_37C_1v20 it reads 41.5 ms with a peak of 1.11 (1.08 with the trapezoidal
rule), and at ff_45C_1v32 10.0 ms (``signoff sim signoff/blenaro.toml wakeup
--corner NAME``, at ss with ``--at wake_stop=0.6``, in a scratch copy with
the option set).

Wake-up record ending before the overshoot
------------------------------------------

The wakeup bench recorded 106 ms, 10 ms past READY. On the extracted array
at ss_30C_1v08 the output crosses its DC final level at READY, stays inside
the 1% band to the end of that record, and leaves it about 110 ms after EN
on an overshoot that peaks 2.7% above the level near 150 to 200 ms (``make
wakeup-long``). The whole run therefore read settle_ms 88.8 at that corner,
a figure that the 0.6 s and 1.6 s records contradict. The record is now
300 ms, three times the limit, so the bench sees the overshoot; the crossing
runs at the slow corner were repeated with it.

Extracted array too slow to simulate
------------------------------------

With Magic's extraction of the feedback array in the converter's benches,
``signoff sim signoff/blenaro.toml wakeup --corner tt_37C_1v20`` took 5
minutes of one core against 1.3 minutes later, and at ss_30C_1v08 the wakeup
bench (0.6 s record) and the testentry bench did not finish in their 20
minutes. Magic writes each of a unit's 12 fingers as its own sg13_lv_pmos,
3,360 PSP instances against the schematic's 280. The fix is
layout/merge_fingers.py (``make extracted``), which joins each unit's
fingers into one device with the diffusion areas summed and every wiring
capacitor kept; signoff/blenaro.toml names that netlist as the array's
extraction (doc/layout.rst, Extracted netlist in the converter's benches).

Leakage bench without its reference unit
----------------------------------------

The leakage bench took the string's conductance from a copy of the array's
own feedback_unit subcircuit. The extracted array has no such subcircuit, so
at every crossing run (``make crossings``) ngspice stopped with "unknown
subckt: xref ref_low ref_high feedback_unit". The generator now writes
cells/reference_unit.spice, the unit under its own name, and the bench
includes it; ``signoff sim signoff/blenaro.toml leakage --corner
ff_45C_1v32`` then read 22.14 fA on the extracted array.

Planted tap-list fault out of date
----------------------------------

signoff/faults/empty_tap_list.patch still held the generator's lines for the
estimated wiring, which the drawn array had removed, so ``git apply --check``
refused it and the fault could not be built. The patch was written again
from the present generator; in a patched copy ``signoff sim
signoff/blenaro.toml loop --corner ff_45C_1v32`` reads phase_margin_deg
-247.7, and the whole run's faults check passes.

Block sweep of the string
-------------------------

The model bench first fitted the unit law to a DC sweep of the extracted
string from 0 to 0.6 V in 20 mV steps. The current steps scattered by
+-10% around 2 pA with the benches' reltol of 1e-3, because each string node
near 0.3 V is solved to about 0.3 mV, more than a unit's own voltage. The fit
gave Vt = 36 mV and a model gain of 9.91 GOhm against 9.99 GOhm on
transistors. With reltol at 1e-6 the sweep went wrong above 0.12 V without an
error. The bench now measures the small-signal conductance by AC analysis at
each bias and fits its logarithm as a line, which gives Vt = 28.7 mV and an
agreement of 0.15% at tt_37C_1v20 (scratch runs of the model bench on the
whole run's netlists, not kept).

Unit-width fault refused by the layout
--------------------------------------

The unit-width fault first rebuilt the layout and the extraction, and the
build stopped: 6.9 um in 12 fingers gives 0.575 um fingers, off the 10 nm
grid, which the generator refuses for the layout, and the drawn well would no
longer match the generator's. A fault whose build fails is no catch. The
second form took the unit law from the reference unit and rebuilt only the
netlists, and the faults check (``signoff run signoff/blenaro.toml --only
faults``) still missed it: with the array listed in the model bench's cells,
signoff refused the stale extraction, and a row that gives no value does not
count as failed. The model bench now takes the array as the generator's
schematic in its block simulations and in the whole converter, so the fault
moves the model's gain (67 GOhm at tt_37C_1v20 in a patched scratch copy)
and its build regenerates the netlists without the layout.

Sequencer on transistors with a slow clock edge
-----------------------------------------------

With the routed sequencer on transistors in the supply bench, its clock at
the bench's 10 ns edges through 2 kOhm, ngspice stopped with "Timestep too
small" at the first clock edge (0.4 ms) or at a later one, naming a node of
the sequencer or a well diode of the array. In scratch runs (not kept) the
whole bench stopped the same way with 1 us clock edges, with abstol
1e-13 A, with reltol 1e-4, 1e-5 or 1e-6, with trtol 40, with a 1 nF
capacitor on VDD, with the sequencer fed ahead of the supply's 1 Ohm, with
20 fF on each sequencer output and with the routed wiring capacitance added
from the flow's SPEF. The sequencer alone stopped too with the default
tolerances, trapezoidal integration, gear of order 1, itl4 = 100, rshunt,
chgtol 1e-16 and the sparse solver, and ran through only at reltol 1e-5 or
trtol 40. The clock source now has 100 ps edges, as a CMOS driver gives;
``signoff sim signoff/blenaro.toml supply --corner tt_37C_1v20`` then runs
the 10 ms record through in 1.5 minutes and reads powerdown_na 42.004
(doc/logic.rst, The sequencer in the supply bench).

Sequencer's WIDE output floating in the settled deck
----------------------------------------------------

The wake-up bench's settled loop read a transimpedance of 0.0047 GOhm at
tt_37C_1v20 once the sequencer gained its range outputs, with VOUT at
63 mV above VSS and WE 4.5 mV above VG. WIDE drives no part of the core
yet and carries only 10 fF, so with the co-simulation removed its node had
no DC path. ngspice reported a singular matrix at node wide, dynamic and
true gmin stepping both failed, and the operating point it printed was
that of the failed stepping. The settled deck (benches/settled_deck.sh) now
holds WIDE low, as in the 10 GOhm ready state, and the same run reads
9.995 GOhm.

A vector named after a node
---------------------------

The first range bench wrote its test-mode output 0.3 V above the normal one,
and its electrode 300 mV off VG. In ngspice the vector of node vout is named
vout, so ``let vout = ...`` in the plot of the test-mode sweep replaced the
node's own vector before the test-mode output was read from it. The bench
(benches/range.sp) now reads every node vector of that plot before it
defines vectors under node names.

Range ratio short by the op-amp's gain
--------------------------------------

The first 100 GOhm range read 9.897 times the 10 GOhm slope at tt_37C_1v20,
9.882 at ss_30C_1v08 and 9.871 at ff_45C_1v32, 1.03 to 1.29% under ten
(``signoff sim signoff/blenaro.toml range --corner CORNER --at range=100``,
schematic divider, extracted array). The divider alone divides by 9.997 or
more at every corner (model bench's divider block). The op-amp's DC gain
is only about 880 at tt_37C_1v20 and 720 at ff_45C_1v32 (the loop gain at
10 mHz), because its NMOS mirror and output sink run in weak inversion at
0.15 V and 0.3 V across them, where their output conductance is about
0.8 S/A. In the 100 GOhm range the feedback factor is a tenth, so the
range's gain is k R/(1 + k/A0) against R/(1 + 1/A0), and the ratio falls
short by about 9/A0.

Four op-amps with more gain were tried in scratch copies with the loop
bench at ff_45C_1v32, the first two with the earlier compensation (7.5 pF,
100 um of rppd) and the last two with the present one (5.5 pF, 140 um),
also at the ff crossing with the passives at their worst case:

.. list-table::
   :header-rows: 1

   * - Op-amp
     - DC gain, tt / ff
     - Ratio error at ff
     - Lowest margin
   * - thick-oxide mirror and sink
     - 35,000 / 28,000
     - 0.006%
     - 28.9 deg normal, 11.3 deg test mode, at ff (before the compensation change)
   * - thick-oxide mirror, thin sink
     - 3,350 / 1,200
     - refused: WE 2.15 mV off VG
     - 42.6 deg normal at ff (before the compensation change)
   * - mirror 16/8 um, sink 32/4 um
     - 1,430 / 1,500
     - 0.62%
     - 35.9 deg test mode at the ff crossing
   * - the same with 3 uA tail and 6 uA output stage
     - 1,410 / 1,460
     - 0.59%
     - 22.9 deg for the readback buffer at ff, 41.1 deg test mode at the ff crossing

The margin at the fast corner relies on the op-amp's dominant pole, GBW/A0,
lying near the loop's crossover: about 1.1 kHz at ff_45C_1v32 with the
5.5 pF Miller capacitor, against a crossover near 2 kHz, where it costs about
64 degrees of phase. Each gain step moves it further below the crossover
toward the whole 90 degrees, so every loop loses margin at the fast corner.
The loop bench prints low_frequency_gain (``|T|`` at 10 mHz, the DC gain times
the DC feedback factor) at each corner for this reason. R1 now carries a trim of 0.117 Ru
that returns the loop's loss at the mean of the three corners, first as a
tenth unit of the same rhigh (1.5 um by 33.9 um). The ratio then read
10.011 at tt_37C_1v20 and 9.985 at ff_45C_1v32 (same bench). The trim is now
spread over R1's nine units, each 293.77 um against R2's 290 um (Slow-corner
transient stalled at the range change, below). The residual follows the op-amp's gain over the
corners, so a later change of the op-amp's gain must retune the trim; the
range100_ratio row catches it.

No operating point for the range bench's reference at the slow corner
---------------------------------------------------------------------

Seen: with the trim in R1 and the 5.5 pF compensation, the range bench at
ss_30C_1v08 in the 100 GOhm range stopped at the first point of the 10 GOhm
reference sweep (+0.50 pA): gmin and source stepping failed and the
transient operating point named the first well's junction of the string.
The same bench ran at tt_37C_1v20. Operating points taken one by one at
+0.1 to +0.5 pA in the 10 GOhm range showed the cause: each cold operating
point needed more than ngspice's default 100 iterations at some currents
and not at others, because at ss the string is about 97 GOhm (the
10 GOhm range's slope there) and the 100 GOhm range's about 970 GOhm. The
range change bench's operating points stopped the same way.

A second fault showed in the same run: the sweeps ran 78 points instead of
41. ngspice ends a DC sweep only when it passes its end by more than about
2.2e-13 in the swept unit, which in amperes is 0.2 pA, as wide as the
window itself at ss. The range bench's sweep ran on to 453 mV above VG,
close to the 50 mV refusal at the rail.

Fix: the range bench and the range change bench's operating points allow
1000 iterations to a cold operating point (option itl1, set again after each
reset, since reset restores the deck's options); an iteration limit does not
change a converged answer. The range bench's currents come from G sources of
1 pA per volt, and its sweeps run in picoamperes, so they end where asked.
Then ``signoff sim signoff/blenaro.toml range --corner ss_30C_1v08 --at
range=100`` (extracted array, trim as a tenth unit) read a ratio of 10.002 (0.023%), 0.41% nonlinearity and a 0.034%
test-mode slope error over +0.50 to +0.32 pA, and at tt_37C_1v20 a ratio of
10.012 (0.12%). The 10 GOhm linearity bench still sweeps in amperes: at ss
its sweep runs about 21 mV past its 240 mV end, and its figure is taken from
its window (20 to 200 mV above VG) within the data, so that overrun does not
enter it.

Slow-corner transient stalled at the range change
-------------------------------------------------

Seen: with R1's trim drawn as a tenth rhigh unit of 1.5 um by 33.9 um, the
range change bench at ss_30C_1v08 stopped at the clock edge where READY
falls and DIV closes: the time step fell to 1e-16 s, with the trouble on the
branch current of an R1 unit's end resistance in the r3_cmc model and a
singular matrix reported at an R1 node. It stopped so with the request at
0.583 s and, in a scratch copy, at 0.150 s; 100 iterations a time point
(option itl4) did not help. In scratch copies with the request at 0.150 s,
the record ran to its end with the trapezoidal rule (which drifts at this
corner, Trapezoidal drift at the slow corner), with abstol raised to 1e-14 A
(looser than the benches allow), and with the trim unit taken out; with the
trim unit in, Gear integration and abstol 1e-15 A, it stopped every time.
In the make-before-break cycle THRU shorts R1, so each R1 unit carries tens
of picoamperes through end resistances of 53 Ohm, and the short unit's end
resistances stand in a larger share of its own resistance than in the long
units; no run separated which of these the solver could not meet.

Fix: the trim is spread over R1's nine units, each 293.77 um long against
R2's 290 um, so R1 is still 9.117 Ru, of one width and nine equal units,
and the divider row stays ten units with a dummy at each end. In a scratch
copy with the request at 0.150 s the record then ran past both changes.
The range bench at ss_30C_1v08 in the 100 GOhm range read a ratio of
9.988 (0.12%) with the new units (``signoff sim signoff/blenaro.toml range
--corner ss_30C_1v08 --at range=100``, extracted array).

Solver stops in the whole run after the divider landed
------------------------------------------------------

Seen: the whole run (``.ci/run`` from a clean clone) stopped three benches
that had run before the range divider was in the core:

- the supply bench at tt_37C_1v20 on a timestep too small 3 ns into the
  reset edge (10 ns through 2 kOhm), with the trouble at the first well's
  junction of the string, as the clock had stopped at its input buffer's
  threshold (Sequencer on transistors with a slow clock edge);
- the offset bench's sample 12 at tt_37C_1v20, where ngspice's first direct
  Newton iterations left a NaN at the thermal node of an rhigh unit of R1
  (reported as a singular matrix at R1's nodes) and no stepping recovered;
  with R1's nine units as ideal 275 kOhm resistors in a scratch copy of
  that run's deck (extracted array) the same sample found its point
  (-0.3805 mV);
- the range change bench at ff_45C_1v32, whose levels deck swept to the
  current in 20 steps: ngspice's sweep ended one step short (-11.93 pA
  for -12.56 pA), and the bench refused the level, as it should.

Fix: reset rises with the clock's 100 ps edge, and the supply bench reads
44.876 nA powered down and 10.952 uA active (``signoff sim
signoff/blenaro.toml supply --corner tt_37C_1v20`` on the routed
sequencer and the extracted array), the powered-down figure that the logic record gives for the
routed sequencer with the range logic (Leakage of the range logic). The offset
bench goes straight to gmin stepping (option noopiter), which found the
same sample's point (-0.3805 mV, scratch copy of that run's deck); the option changes the path to the
operating point, not the point. The levels deck sweeps half a step past
the current and reads the point after 20 steps, which it checks against
the current.

Range change through the string's output end
--------------------------------------------

Seen: in the T-network's 100 GOhm range, where the string's output end X
hung on a 10:1 divider from VOUT, RANGE 00 to 01 at ss_30C_1v08 and
+0.318 pA settled within 1% only 189.0 ms after the request, and READY rose
93.8 ms after it with the output 6.6% off (whole run of 2026-12-25, extracted
array). A run at that corner that recorded X and the string's taps showed
the cause: the DIV make cycle loaded VOUT with (VOUT - VG)/Ru and moved X by
4.6 mV, THRU's opening then stepped X from 20 to 6.8 mV, and the grading
capacitors carried that step onto the taps (unit 137 from -2.3 to -10 mV),
which then recovered at the string's own pace. Inside the loop the range
also ran the op-amp into its rail at a tenth of the current.

Fix: the 100 GOhm reading is taken outside the loop. x10_amp amplifies
VOUT's excursion from VG ten times onto VOUT_X10, with range_divider as its
feedback, so the string, its switches and the loop are those of the 10 GOhm
range at every request, and the 100 GOhm reading needs no switch and no
settling. THRU, DIV, their make-before-break logic, the divider's trim for
the loop gain and the range change bench went with the T-network.

Range bench reading a vector of the first operating point
---------------------------------------------------------

Seen: the first range bench on VOUT_X10 stopped at tt_37C_1v20 with
"vector range_value is not available". The control block took the range
from a vector of the first operating point's plot and read it again after
the second ``op``, which opens a plot of its own.

Fix: the range is kept as a control variable (``set range_value``) and read
as ``$range_value`` after every analysis.

Model bench on the old divider's ports
--------------------------------------

Seen: after the ten-times output was added, the model bench stopped with
"the range_divider has no port div, thru, thru_n, vdd, vout, x". Its
netlist reader still expected the T-network's divider, and its op-amp deck
placed beta_bias with the two outputs it had before x10_amp took a third.

Fix: the reader takes range_divider's present ports (out, inn, vg, vss),
and the x10_amp block deck copies the core's own instance lines for
beta_bias, x10_amp and range_divider, so a port change reaches it without a
second copy to keep.

Ten-times output limited by a tanh in the model
-----------------------------------------------

Seen: a tanh limit for VOUT_X10's swing, as the op-amp's output has in the
model, took about 20% off its gain inside the 20 to 200 mV window, because
that window reaches about a third of the swing.

Fix: VOUT_X10 is limited by a smooth clamp with a 10 mV knee at each end of
the swing measured in the block simulation, which keeps it within 0.1 mV of
its line anywhere in the window (doc/model.rst).

Outputs tied low in a scratch synthesis of the sequencer
--------------------------------------------------------

Seen: a scratch version of the sequencer with its next-state logic written
out by hand dropped one assignment, and Yosys tied test_en and wide to a
constant with a tie cell and no warning. The cell list showed it.

Fix: the assignment was restored, and the logic bench checks WIDE and
TEST_EN in every state. A tie cell in the synthesised cell list is a sign
of an output that lost its driver.

Logic bench's range request that moved no switch
------------------------------------------------

Seen: once RANGE 01 read as 00, the logic bench's first range change in
ready could pick 00 to 01, which moves no switch, so the case that must
restart settle never reached settle and the bench stalled there.

Fix: the case forces a change to or from 10, and a separate check holds
that a request which keeps the same string moves nothing.

Ten-times amplifier's first cut at 53 dB
----------------------------------------

Seen: the first cut of x10_amp, a copy of the op-amp's topology with a
thin-oxide pair, a simple NMOS mirror and a single sink, gave an open-loop
gain of about 456 (53 dB) at tt_37C_1v20 (``signoff sim
signoff/blenaro.toml x10 --corner tt_37C_1v20``), and the range bench read
VOUT_X10's slope 1.9 to 2.2% short of ten times VOUT's at the three
corners. A thin-oxide NMOS reaches an Early voltage of only 1.5 to 3.5 V at
any length, so the mirror's drains set the first stage's gain.

Fix: the mirror is cascoded (stacked devices in weak inversion), the pair
is 20/20 um, and the second stage runs at six bias units. The open-loop
gain is 81.9 to 83.8 dB over the three corners and the ratio needs no trim.
A wide-swing version of the mirror first left its diode-side cascode in
triode, with 0.4 to 0.6 mV of systematic offset, and a 0.2 pF Miller
capacitor put the crossover on the mirror's pole at ff (17 degrees); the
stacked mirror and 0.6 pF fixed both.

Whole-core operating point lost with a 90 dB amplifier
------------------------------------------------------

Seen: a variant of x10_amp with a follower level shift before its sink and
an output cascode reached 90 dB, but the whole core's operating point then
failed: gmin and source stepping failed, the transient operating point
stopped on a timestep too small, and ngspice reported the rhigh and rppd
units' internal nodes singular. The range bench stopped at tt_37C_1v20, and
the offset bench lost 1 of 30 samples at tt and 14 to 18 of 30 in a scratch
run at ss. With every rhigh and rppd as an ideal resistor, or with the
amplifier's input on a fixed source instead of VOUT, the same samples
solved. A version with the output cascode also latched its output at VDD
when the inverting input stood well above the other.

Fix: the level shift and the output cascode were removed. The present
amplifier solves all 90 offset samples (tt, ss and ff, 30 each) and every
converter bench. More gain from this stage should be weighed against the
kit's resistor models in the whole-core operating point.

Ten-times amplifier's sink leaking into VG asleep
-------------------------------------------------

Seen: asleep, a wide low-threshold sink at zero gate voltage conducted
3.7 nA from VG through the output park into VSS in an early sizing, and
0.5 nA in the present one without a switch.

Fix: a switch in the sink's source opens with BIAS_EN, and x10_amp draws
0.086 nA asleep at tt_37C_1v20 (``signoff sim signoff/blenaro.toml x10_span
--corner tt_37C_1v20``).

Converter oscillating in test mode through the divider's return
---------------------------------------------------------------

Seen: the test-entry bench stopped at tt_37C_1v20 on a timestep too small
0.4 ms after release in test mode, with VOUT running away from its level,
and ran again once x10_amp and its divider were taken out of the core. The
loop bench, which had not loaded VOUT with x10_amp, then got x10_amp as its
load and read the converter's test-mode margin at -73 deg at tt_37C_1v20
and -76 deg at ff_45C_1v32 (normal mode 60 deg). R2 returned the divider's
current, (VOUT - VG)/Ru, into the VG pin, whose source impedance (1 kOhm on
the benches) turned it into a movement of VG of 1 kOhm/Ru of VOUT's. The
converter amplifies VG by its noise gain, 1 + the input capacitance over
Cf, and with the test lead (100 pF to 1 nF, referred to VSS) that gain is
in the thousands, so a positive loop of gain far above one closed through
VG.

Fix: the divider returns to VG_RET, a pin of its own joined to the same
reference, and the loop bench loads VOUT with x10_amp and its divider. A
unity-gain follower of VG inside x10_amp driving R2 was tried first: it
restored the margin (69.9 deg at ff in test mode) but the whole core then
found no operating point at ss_30C_1v08 in the loop and range benches.
VG_RET's trace resistance adds to R2, so VOUT_X10's slope reads about
0.37% under ten times VOUT's on the benches' 1 kOhm.

Sleeping core without an operating point at the slow corner
-----------------------------------------------------------

Seen: in the whole run, the test-entry bench at ss_30C_1v08 stopped before
its transient began: gmin and source stepping failed and the transient
operating point stopped on a timestep too small. The core starts asleep,
where x10_amp is off, its output parked at VG and its inner nodes held only
by off devices.

Fix: the converter's benches start the solver with VOUT_X10 and x10_amp's
inverting input at VG (a .nodeset in benches/converter.inc), which is where
sleep holds them. The bench then ran at that corner, and the whole run that
followed measured test_entry there (2.04%, pending as out of reach).

Wide unit in wide fingers
-------------------------

Seen: the first wide unit was 621 um in 36 fingers of 17.25 um, which keeps
its well square. The unit bench gave it 5.39 times the 69 um unit's
conductance at tt_37C_1v20 (5.31 at ss_30C_1v08, 5.46 at ff_45C_1v32), not
nine, so the wide string would have been about 1.9 GOhm. The kit's PSP model
gives a narrow finger more off-current per micrometre of width than a wide
one.

Fix: the wide unit keeps the 5.75 um finger of the 10 GOhm unit, 108 fingers
in three rows of 36 in one well, and the unit bench then reads exactly nine
times the conductance at all three corners (``signoff sim
signoff/blenaro.toml unit``, figure ``wide_conductance_ratio``).

Model bench without the wide array
----------------------------------

Seen: once the core placed feedback_network_wide, the model bench stopped
before its agreement figures, with ngspice reporting an unknown subcircuit
for the wide network's array (``signoff sim signoff/blenaro.toml model
--corner tt_37C_1v20``). The converter deck
included the narrow array's schematic and the core, and the core's wide
network instantiates feedback_array_wide, which the model bench's cell list
does not hold. The rows model_agreement and model_gain_typ were not
measured.

Fix: the converter deck includes the wide array's schematic beside the
narrow one and sets the range parameter itself (10, or 1 for the 1 GOhm
comparison), and the model has the wide string behind a WIDE input, held
low in the 10 GOhm decks. The same bench then read 0.0015% and 9.986 GOhm
at tt_37C_1v20, against 0.0063% and 9.986 GOhm before the wide string was
in the core.

Wide well of the generator and the unit bench
---------------------------------------------

Seen: the first drawing of the wide array stopped at the layout script's
well check. The script drew the wide unit's well 21.80 um by 20.23 um, the
generator held 21.8 um by 21.0 um, and the unit bench measured a well of
21.8 um by 18.67 um, so neither planned size was the drawn one and the two
did not agree with each other.

Fix: WIDE_WELL_X_UM and WIDE_WELL_Y_UM and the unit bench's xwell_wide and
xwell_top_wide hold the drawn well, and WIDE_CW_PF is 280 times the unit
bench's figure for that well plus the extracted wiring (Feedback array
layout, Wide array).

MIM capacitor above the area of one device
------------------------------------------

Seen: the first drawing of the wide array passed DRC and failed LVS, with
s146 short of one cap_cmim bottom plate and an unmatched net holding a
bottom plate in the capacitor column. xcg146 is 0.48 Cw, a 77.97 um square
at the generator's first WIDE_CW_PF of 19.0 pF and a 76.73 um square at
18.40 pF, above the 5625 um2 that MIM.g allows in one device. The kit
generator clamped the side to the 75 um limit that the script passed, so the
plate came out smaller than the script had placed it, and its Metal5 tab
ended short of the plate.

Fix: a capacitor of more than 5625 um2 is drawn as equal pieces of the full
side stacked in the column, each with its own tab and top-plate bar, and
the side itself is passed as the kit generator's limit. LVS then joined the
pieces in parallel against the schematic's single capacitor, which matched
on area only. The array generator now writes the pieces into the schematic
as well and hands them to the layout script, so both hold the same devices.

Finger merge reading a parameter twice
--------------------------------------

Seen: a test of the wide array's finger merge, with a device line garbled to
hold w twice, merged without complaint, the later value winning.

Fix: layout/merge_fingers.py stops on a parameter given twice.

Wide grading network sized on the schematic
-------------------------------------------

Seen: scratch runs of the 1 GOhm wake-up at ss_30C_1v08 with the wide array
as its schematic put the best grading network at 0.85 of the ladder's
search (33.9 ms against 109.3 ms at 1.0), and the generator took 0.85. On
the extracted arrays the same network took 212.5 ms, with the output 1.6%
above its settled level at READY. The extraction carries about 84 fF of
wiring across each wide unit that the schematic lacks, and it shifts the
slow corner's record by about 1.4% of the final output.

Fix: the grading network was chosen again on the extracted arrays, where the
search's network at 1.0 gives 67.6 ms and 1.15 gives 106.1 ms (Feedback
array sizing, Wide string). Choices that the rows judge on an extraction are
now made on the extraction.

Core's WIDE input floating in the supply bench
----------------------------------------------

Seen: the whole run after the wide string joined the core read 3897 nA
powered down at tt_37C_1v20 against 30.7 nA before (supply bench). The core
had gained its WIDE input, and the supply bench, which drives the core's
controls from sources of its own, had none for it. The floating input of
WIDE's first driver sat between the rails, and both of its devices
conducted.

Fix: the supply bench drives WIDE low through 2 kOhm like the other
controls.

No settled level at -50 pA at the slow corner
---------------------------------------------

Seen: with both arrays extracted, the wakeup bench in the 1 GOhm range at
ss_30C_1v08 ran its transient to the end and then stopped on the settled
circuit's operating point at -50 pA: gmin and source stepping failed and the
transient operating point stopped on a timestep too small (``signoff sim
signoff/blenaro.toml wakeup --corner ss_30C_1v08 --at range=1``). The same
operating point with 1000 iterations failed too, while the cold point at
zero input converged.

Fix: the bench takes the zero-input point first and reaches the level at its
input current by a DC sweep from zero in twenty steps, whose end lies half a
step past the current (benches/wakeup.sp). The bench then gave 67.6 ms at
that corner.

READY on the slow corner's overshoot at 45 C
--------------------------------------------

Seen: slow transistors had been simulated only at 30 C. ``signoff sim
signoff/blenaro.toml wakeup --corner ss_30C_1v08 --at temp=45 --at
vdd=1.08`` (and ``vdd=1.32``) read 2.80% and 2.77% when READY rose at
96.5 ms, a peak 3.8% over the final level and 1% settling at 158.5 and
157.0 ms. With MIM and resistors at their best case (``signoff sim
corners/crossings.toml wakeup --corner ss_30C_1v08_passives_best --at
temp=45``) the error was 4.55%, and at 30 C 9.12% with settling at
316.4 ms.

Cause: READY came at a fixed count, 0.17 R Cw after release with slow
transistors at 30 C and 0.40 R Cw at 45 C, where the string's resistance is
40 GOhm against 96 GOhm while its wells and grading capacitors stay. The
graded string settles in 0.51 to 0.66 R Cw there, so the overshoot that
peaks 150 to 185 ms after EN at 30 C came earlier and larger at 45 C, and
READY landed on it. At 30 C READY had met the function row only because the
rising output crossed its final level near 96.5 ms. No grading network
settles within 1% by 0.17 R Cw (doc/array_sizing.rst, Slow-corner wake-up
attempts), and a count long enough for the slow corner would hold READY for
300 ms at tt.

Fix: settle_timer charges 12.7 pF up to VG through a replica of one finger
of the string's unit, three in series, so its time follows R Cw; READY rises
at the later of the 90-cycle count and three cycles after the timer ends.
The timer runs 0.92 to 0.99 R Cw with slow transistors and 0.86 at
tt_37C_1v20 (``signoff sim signoff/blenaro.toml timer``, the timer as a
schematic), so READY stays at 96.5 ms at tt and ff. The wake-up figures
below are on the extracted arrays. The same wake-up runs then read 0.45% (1.08 V) and
0.57% (1.32 V) with READY at 233.5 and 226.5 ms, and 0.35% with READY at
560.5 ms at ss_30C_1v08; the whole run of 2026-12-26 reads 0.48%, 0.51% and
0.39%. The records of the wakeup, testentry and
rangechange benches now end a fixed time after READY.

Settle timer sleep current and start
------------------------------------

Seen, on the timer bench: DONE rose at the start of a run and the idle
current equalled the sleep current, because the bias diode was not joined
to the ibias pin. With it joined, the timer drew 3.4 nA asleep, because its
thin-oxide mirror and second stage, long devices with a threshold near
0.1 V in this kit, leaked with their gates at VSS; they are thick-oxide now.
It then drew 0.44 nA against 0.3 nA, because beta_bias's new output leaked
about 0.4 nA through the timer's bias diode while off; a thick-oxide feed
switch opens it, and the output is held at VSS. At ss, 45 C and 1.32 V the
bias start stopped on a timestep too small where the node between a
thin-oxide feed and the bias output floated, which the thick-oxide feed
removed; three of 30 mismatch samples at tt still stopped there at
reltol = 1e-3, so the timer bench runs at 1e-4. With --corner ss_30C_1v08
and 30 samples, 7 of 30 runs still stop there; the spread row runs at tt
only.

Settle count restarted by a late timer
--------------------------------------

Seen, in the sequencer's first version with the timer handshake: the count
reloaded its start value when it finished, so a timer that ended after the
count would have restarted the 90 cycles and READY would have waited 90
cycles more. The count now holds at all ones while settle waits for the
timer (doc/logic.rst).

Cold operating point lost with the settle timer running
-------------------------------------------------------

Seen: with the settle timer in the core, the testentry bench at ss_30C_1v08
ran its transient to the end and then stopped on the settled circuit's
first operating point at -5 pA: gmin and source stepping failed (``signoff
sim signoff/blenaro.toml testentry --corner ss_30C_1v08 --samples 0``). The
same circuit with TIMER_RUN held low converged at once, 518.4 mV above VG.
Running, the timer node is held only by the replica's last picoamperes
against gmin, a node that the solver cannot place from a cold start.

Fix: the settled circuits of the wake-up and test-entry benches and the DC
benches (benches/controls.inc) hold the timer in reset; it moves no node of
the converter. Held in reset, the model bench's converter at ss_30C_1v08
still found no cold operating point at -5 pA (``signoff sim
signoff/blenaro.toml model --corner ss_30C_1v08``, which converges without
the timer), because the replica's inner nodes then sit between two ends at
VSS with no voltage across them. benches/converter.inc now starts the timer
node and the replica's inner nodes at VSS (.nodeset), and the same deck
converges at 518.1 mV above VG.

