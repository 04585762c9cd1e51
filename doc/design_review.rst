Design review
=============

The plan was reviewed before design by readers who had only the
specification, the locked limits and the plan, and who worked concrete cases
through it by hand. Rows R1 to R10 are from the first review of the
architecture. Rows C1 to C8 are from the review of the changed plan (thick
oxide on the electrode node, measured array unit), made by one reader with
only the specification and the plan. Row T1 is a case from a further reading
of the plan's modes and sequence. Rows R11 to R15 are from the review of
the graded feedback string, rows R16 to R19 from the review of the ranges,
and rows V1 to V4 from the review of the 100 GOhm range as built (the
divider's trim for the op-amp's gain, the compensation change, the range
change bench and the sequencer's range logic), made by one reader with only
the specification and the plan. Rows L1 to L3 are from the review of the
landed T-network, and rows R20 to R23 from the review of the plan that
replaced it with the ten-times output and added the overload hold, made by
one reader with only the specification and the plan. The T-network and its
range change bench are gone, so the rows on them (V1, V2, V4) are closed by
L1. Each row gives the failing case, its
severity, the fix or the reason for none, and the run or test that covers
it. A run named here is ``signoff sim signoff/blenaro.toml BENCH --corner
CORNER``, or the whole ``signoff run signoff/blenaro.toml``; "open" means the
row still stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Well capacitance makes R Cw too slow at the slow corner.
     - blocks wakeup and function at ss
     - Unit measured before sizing (doc/array_sizing.rst, Unit
       measurements). With the measured unit R Cw is 58 ms at tt and 557 ms
       at ss; no L closes ss. Sized for linearity and the typical gain.
       Open: wakeup and function at ss_30C_1v08.
     - unit bench at all corners; wakeup at every corner
   * - R2
     - Settling law at rho = 0.55 and the MIM corner.
     - blocks wakeup at ss
     - rho = 0.45 at typical (0.40 to 0.50 over the MIM corners); settle
       window 88 cycles.
     - wakeup at every corner
   * - R3
     - Powered op-amp open loop against the clamps in bias and shut-down.
     - costs wake-up margin
     - Separate AMP_EN for the output stage, low whenever HOLD is closed;
       shut-down through stop and park.
     - sequencer bench; supply bench in sleep, normal and test mode; wakeup
   * - R4
     - Offset kick at release, about 26 Vos on VOUT.
     - blocks wakeup for offset parts
     - Follow phase through SHORT charges the electrode to VG + Vos. Its
       loop failed at ss (31 deg) and was fixed in the op-amp (C1).
     - follow_phase_margin at every corner. Not run: wakeup on offset
       samples at the slow corner.
   * - R5
     - TEST changed while settling or ready moves charge onto WE.
     - blocks function
     - Any TEST change returns to follow with READY low (T1); TEST_IN
       clamped to VG while the test path is open; buffer behind its own
       T-switch.
     - sequencer bench (TEST toggled in follow, settle and ready); testgain
   * - R6
     - Thin-oxide gate tunnelling on WE.
     - blocks leakage
     - The gate bench reads 12.8 pA/um2 at ff and 45 C, far above the
       plan's figure: the input pair and the electrode side of every
       T-switch are thick-oxide devices.
     - unit bench (gate current); leakage at ff_45C_1v32
   * - R7
     - Well leakage along the string reads as an input current.
     - blocks function_typ and model_agreement
     - One ddnwpsub a well in feedback_network; gain taken as the
       difference between -5 pA and zero; leakage reported at both ends.
       The model carries each section's well leakage, fitted on a block
       simulation of one well (doc/model.rst).
     - function_typ; leakage (WE end and VOUT end)
   * - R8
     - Sleep current of the sequencer's cells.
     - blocks supply_powerdown on silicon
     - The routed sequencer, 142 kit standard cells on transistors, sits on
       the supply bench's VDD, asleep with its clock running: 42.0 nA
       powered down at tt_37C_1v20 against 50, of which about 32.7 nA is
       the sequencer's (doc/logic.rst).
     - supply (with the sequencer)
   * - R9
     - Series-count margin on linearity.
     - costs margin
     - Ns = 280 from the measured unit; the ideal law gives 1.80% at 30 C.
     - linearity at every corner
   * - R10
     - Conditional stability for small rho.
     - blocks every row
     - Cf from rho; the loop bench prints the lowest phase margin below
       crossover.
     - loop at every corner (lowest_phase_margin_deg)
   * - C1
     - Follow loop: the op-amp drives 20 pF through SHORT in unity feedback;
       the output pole sits near the crossover.
     - blocks follow_phase_margin at ss
     - Confirmed: 30.7 deg at ss_30C_1v08. SHORT width is not the lever
       (1 um to 160 um moved it 34 to 41 deg). Miller capacitor 2.5 to
       7.5 pF and nulling resistor about 52 kOhm: 60.2 deg at ss, 61.1 deg after the later resizing of the pair, mirror and sink for noise and offset.
     - loop at every corner (follow and follow with the test lead)
   * - C2
     - READY at 88 cycles is 0.16 R Cw at the slow corner, so the output
       is far from final when READY rises.
     - blocks function at ss
     - No fix with the measured unit (R1). Open with its figure.
     - wakeup at ss_30C_1v08
   * - C3
     - CPU time of the slow-corner wake-up run.
     - costs CI time
     - The wake-up bench saves only the nets it needs and runs 106 ms at a
       100 us maximum step; its time is bounded by the bench's minutes.
     - wakeup at ss_30C_1v08 in the whole run
   * - C4
     - Solver tolerance hides the test-mode slope error.
     - hides a failure of test_gain
     - Confirmed as a 1.33% reading with node 0 at vss. Benches now solve
       around the virtual ground (doc/failures.rst, DC figures solved to
       30 uV only): at most 0.0011% over the corners in the whole run.
     - testgain at every corner
   * - C5
     - Leakage method resolution: a figure from node voltages may not
       resolve fA.
     - could hide a leakage failure
     - A 50 fA source at WE moves the figure by 50.01 fA; gmin tenfold
       moves it 0.11 fA (doc/array_sizing.rst, Simulator tolerances).
     - leakage at ff_45C_1v32; scratch runs recorded in
       doc/array_sizing.rst
   * - C6
     - Thick-oxide input pair: headroom, noise and matching.
     - could block offset, noise and the slow corner
     - Weak inversion keeps the pair's source 0.57 V above the inputs at
       ss. Offset 3 sigma 2.14 mV of 20 over 30 samples at tt, after the
       pair, mirror and sink were resized for noise. Noise 0.35 pA
       against the 0.2 pA stretch row (open, stretch).
     - offset (30 samples); noise; loop at ss
   * - C7
     - Linearity margin by the ideal law at 30 C (1.80%).
     - costs margin
     - None needed: 1.48% at tt, 1.60% at ss and 1.39% at ff in the whole
       run.
     - linearity at every corner
   * - C8
     - Thin-oxide far-side switch devices on at the supply tunnel pA into
       the high-impedance readback input.
     - blocks test_gain and leakage in test mode
     - Both devices of each T-switch are thick oxide.
     - testgain; leakage
   * - T1
     - Entering test mode puts the op-amp offset onto the TEST_IN lead
       capacitance (100 pF at -12 mV is 1.2 pC), more than Cf absorbs, and
       READY rises while VOUT is still at the rail.
     - blocks function in test mode
     - TEST_EN follows the synchronised TEST from follow on, so the test lead is
       charged through SHORT before release, and any TEST change returns
       to follow, not settle. The follow loop is run with the 100 pF lead
       on TEST_IN. A scratch copy of the wake-up deck at tt_37C_1v20, with
       -12 mV in series with the converter's + input in a copy of the core,
       100 pF and 1 kOhm of lead on TEST_IN and -5 pA through it: with TEST
       high from wake-up, READY rises at 98.5 ms with the output 0.072% from
       its value at 300 ms; with TEST raised at 110 ms in ready, READY falls
       at 112.5 ms and rises again at 202.5 ms with 0.11% error. That run
       predates the op-amp's resizing for noise, and the testentry bench
       now covers the case (R12).
     - sequencer bench; loop (follow with the test lead); testentry
   * - R11
     - A test lead of 100 pF or 1 nF behind 1 kOhm on TEST_IN lowers the
       test-mode crossover toward a phase dip of the graded loop, 6 to 26
       deg at ff in the reviewer's model of the first taps.
     - blocks the test-mode gain measurement at ff
     - Peak-limited taps. The loop bench measures test mode (SHORT open,
       test switch closed, TEST_IN clamp open) with each lead, and
       test_phase_margin holds the lower margin of the two leads to 45 deg.
       On the extracted array in the whole run (``signoff run
       signoff/blenaro.toml``) it reads 83.3 deg at tt_37C_1v20, 95.7 deg at
       ss_30C_1v08 and 64.5 deg at ff_45C_1v32, and 66.4 deg at the
       crossing of ff transistors with the passives' worst case
       (doc/corners.rst), so no series resistor is placed at TEST_IN. Note that 10 MOhm with a 1 nF lead
       would take 10 ms to charge against the 2 ms follow phase.
     - loop at every corner (test_phase_margin)
   * - R12
     - With TEST_EN low in follow and a settle restart on a TEST change, a
       3-sigma offset moves 214 fC from a 100 pF lead onto WE at the switch
       and asks 1.84 V of VOUT.
     - blocks function in test mode
     - None needed, because the sequencer lets TEST_EN follow TEST from
       follow and returns to follow on a TEST change (T1). The testentry
       bench raises TEST in ready with the 100 pF lead and -5 pA at WE. The
       error when READY rises again, on the extracted array in the whole
       run, is 0.025% at tt_37C_1v20 and 0.0086% at ff_45C_1v32. At
       ss_30C_1v08 it is 1.96% (open), because the return to follow holds
       VOUT at VG for two cycles and the string recovers at the pace of its
       R Cw; three attempts are recorded in doc/array_sizing.rst
       (Slow-corner test-entry attempts). Over the offset row's 30 samples at tt_37C_1v20 the
       worst is 0.050% (sample 6), and the largest-offset sample (sample
       13, 1.85 mV in the offset bench) reads 0.025%.
     - sequencer bench; testentry at every corner (test_entry) and on 30
       samples at tt_37C_1v20 (test_entry_offset)
   * - R13
     - The first graded network (Cf 0.02 Cw, taps at 0.43, 0.60 and 0.77
       with 0.07, 0.13 and 0.22 Cw) peaks at 1.85 to 2.56 times the final
       output, which asks 0.91 V above VG at ss_30C_1v08 and rails the
       output for most of the settle window.
     - costs the slow-corner wake-up and moves the electrode
     - Peak-limited taps. blenaro.ladder applies the plan's three
       constraints (doc/array_sizing.rst, Grading capacitors); the
       generator keeps the taps after units 81, 137 and 232 and scales the
       capacitors on transistors (doc/array_sizing.rst, Slow-corner
       wake-up attempts). The wakeup bench prints peak_ratio; on the
       extracted array in the whole run it reads 1.11 at tt_37C_1v20,
       1.02 at ss_30C_1v08 and 4.03 at ff_45C_1v32 (1.14 at worst over
       30 mismatch samples at tt, doc/corners.rst). At ff the figure is set by
       the release kick of SHORT's charge, not by the network
       (doc/failures.rst, Output spikes at the control edges).
     - wakeup at every corner (peak_ratio); tests/test_ladder.py
   * - R14
     - Planted faults aimed at rows that cannot see them: with the phase
       unwrapped from 10 mHz an empty tap list reads far below zero, and a
       unit width ten times too small moves the model's resistance with
       the array.
     - faults that may not be caught where named
     - The empty tap list (signoff/faults/empty_tap_list.patch) is aimed at
       phase_margin: Cf alone at 0.0145 Cw is unstable. In a patched copy,
       ``signoff sim signoff/blenaro.toml loop --corner ff_45C_1v32`` on
       the extracted array reads phase_margin_deg -247.7 and
       test_phase_margin_deg -34.2. The model fault comes with the Verilog-A model and
       its own gain row at tt; until then it stands in signoff/pending
       (fault_circuit_model).
     - fault empty_tap_list in signoff/blenaro.toml; fault
       grading_tap_shifted in signoff/feedback_array.toml
   * - R15
     - The plan declines a project script of its own for LU.b and the
       wide-metal spacing rules, so that item can never close.
     - blocks a release
     - No change. signoff's DRC runs the kit's sg13g2_maximal deck, which
       holds LU.b and the Metal1 to Metal5 and TopMetal2 wide-space rules,
       and the project does not write a second checker for a check that
       signoff makes. The item stands in signoff/pending (own_rule_script)
       with this reason.
     - signoff/pending; drc in signoff/feedback_array.toml
   * - R16
     - Fixed row currents at ss_30C_1v08: the 100 GOhm output at zero input
       sits 0.51 V above VG with about 0.63 V of swing, so the plan's fixed
       currents rail the output, and at ff a slope over 1 mV is spoiled by
       the solver.
     - blocks four range rows at ss
     - Every range bench takes its currents at each corner from the output
       window: the range bench sweeps the range from 10 to 240 mV above VG
       and picks the currents at 20 and 200 mV (blenaro/ranges.py), and
       the range change bench picks a current midway in the overlap of the
       10 and 1 GOhm windows (blenaro/rangechange.py). Every DC point is
       refused within 50 mV of a rail or with WE more than 1 mV off VG
       (blenaro/operating.py), in the linearity bench too. At ss_30C_1v08
       the 100 GOhm window lies at +0.50 to +0.32 pA.
     - range, rangegain, linearity and rangechange at every corner;
       tests/test_ranges.py, tests/test_rangechange.py
   * - R17
     - A wide unit typed with the 10 GOhm unit's finger count keeps its
       total width, so no row catches that fault.
     - a planted fault that no row catches
     - The fault types the wide unit's total width as 69 um
       (signoff/faults/wide_unit_width.patch). The generator derives the
       finger count and the well from that width, so the layout draws the
       narrow unit and the extracted wide string takes the 10 GOhm string's
       resistance: range1_gain_typ read 4.84 GOhm at tt_37C_1v20 on a
       patched copy.
     - faults check, wide_unit_width
   * - R18
     - The range logic adds 8 to 11 nA asleep at 0.23 nA a cell, against 8 nA
       left under the powered-down row.
     - blocks supply_powerdown
     - The supply bench ran on the routed sequencer with the range logic
       before the analog blocks: 52.6 nA with the first cut (189 cells). The
       sequencer was resynthesised with a binary state, no port buffers
       and a clock tree of sg13g2_buf_1 (169 cells, 27 flip-flops), which
       reads 44.9 nA (doc/logic.rst, Leakage of the range logic).
     - supply at tt_37C_1v20 with the routed sequencer
   * - R19
     - The wide string floats while switched out, so its wells pull its
       nodes below VG and switching it in rails the output.
     - triples the 1 GOhm wake-up
     - A parking device holds each end of the wide string at VG while
       WIDE is low (cells/feedback_network_wide.spice), and T wide's middle
       node is parked as every T-switch's is.
     - range1_wakeup and rangechange at every corner
   * - V1
     - The two windows meet in a band only a fraction of a millivolt wide,
       and at tt_37C_1v20 the current that puts the 100 GOhm output 200 mV
       above VG gives 19.98 mV in the 10 GOhm range, just under its window.
     - the range change row cannot be taken inside both windows as written
     - The row is defined at the current that puts the 100 GOhm output
       200 mV above VG, and the bench prints both outputs (output_100_mv,
       output_10_mv); 1% is of each range's output above VG, so the return
       to 10 GOhm settles to about 0.2 mV.
     - withdrawn with the T-network (L1); the range change row now covers
       RANGE 00 to 10
   * - V2
     - At ss_30C_1v08 a request 100 ms after EN comes before the wake-up has
       settled (275 ms in the whole run of 2026-12-25), so the first figure
       would hold the wake-up's tail,
       and the return request would come before the first change settles.
     - the slow corner's figure would not be the range change's own
     - The first request waits as long after EN as each request is held,
       in proportion to the 100 GOhm gain (0.58 s at ss_30C_1v08, 0.12 s
       at tt and ff), and the bench refuses a record whose output is more
       than 1% off its 10 GOhm level at the request (start_error_pct).
     - withdrawn with the T-network (L1)
   * - V3
     - The reason recorded for the margin lost with more op-amp gain had the
       dominant pole on the wrong side: it lies near the crossover at ff
       (about 1.1 kHz against 2 kHz), and more gain moves it further below.
       The gain is then bounded on both sides, by the ratio row from below
       and by the margin from above, and no figure recorded it.
     - a later change of the op-amp's gain breaks one row or the other
     - The failure note now gives the pole's place (doc/failures.rst,
       Range ratio short by the op-amp's gain), and the loop bench prints
       low_frequency_gain at every corner.
     - the trade went with the T-network (L1): the converter's loop no
       longer carries a range, and VOUT_X10's ratio rests on x10_amp's own
       gain (x10 at every corner)
   * - V4
     - The ratio is now partly a loop error, and a model without the
       op-amp's gain would read the divider's 10.115.
     - calibration taken from the model would be 1% off
     - None needed in the model: it carries A0 and the electrode's 1 TOhm
       from the model bench, and its 100 GOhm ratio reads 9.9992, 9.987
       and 9.971 at tt, ss and ff (make model-records) against the
       transistors' 10.011, 9.988 and 9.985 (whole run of 2026-12-25). No row judges the
       model in the 100 GOhm range yet. The datasheet states that one
       test-mode point calibrates both ranges to within the ratio's
       spread over the corners.
     - withdrawn with the T-network (L1); the model's VOUT_X10 carries
       x10_amp's gain from its block simulation (model bench)
   * - L1
     - RANGE 00 to 01 at ss_30C_1v08 and +0.318 pA in the T-network. The
       DIV make cycle loads VOUT with (VOUT - VG)/Ru and moves X by 4.6 mV,
       THRU's opening steps X from 20 to 6.8 mV, the grading capacitors
       carry the step onto the taps, and the string recovers at its own
       pace: 189 ms to within 1%, and READY rises 93.8 ms after the request
       with the output 6.6% off.
     - range change row and the meaning of READY, at ss
     - The 100 GOhm reading moved outside the loop: x10_amp on VOUT, with
       range_divider as its feedback, gives VOUT_X10. No switch, no
       settling and no READY cycle; THRU, DIV and their make-before-break
       logic were removed, and the string's output end is wired to VOUT.
     - range100 rows on VOUT_X10 at every corner; x10 at every corner
   * - L2
     - Overload inside the loop. At tt_37C_1v20, -5 pA then -500 pA for
       10 ms: VOUT rails within 0.5 ms, WE ends 179 mV below VG, READY stays
       high, and VOUT is back within 1% 90 ms after. In the T-network's
       range -50 pA pulled WE 18.7 mV.
     - the electrode's potential, and a railed output handed over as valid
     - The overload comparator, the hold through HOLD and a VOUT park, OVER
       and the gating of READY are planned. With the 100 GOhm reading
       outside the loop, that range no longer saturates at a tenth of the
       current. Open: overload_hold in signoff/pending.
     - open
   * - L3
     - The lock's wake-up row listed its three attempts as text, and
       signoff reads each out_of_reach entry as a record file ("there is no
       file").
     - the row could not stand out of reach at a release
     - The lock names doc/records/wakeup_attempt_1.rst to _3.rst, written
       from the array sizing record (Slow-corner wake-up attempts), one
       attempt a file.
     - signoff lock; signoff run (out_of_reach read)
   * - R20
     - Holding an overload by closing SHORT shares the 2.1 pF on VOUT into
       the 20.4 pF on WE in tens of nanoseconds, with VOUT 0.58 to 0.82 V
       above WE at the trip: WE steps 54 to 77 mV, again at every retry.
     - overload_we fails five to eight times over
     - The hold closes HOLD, forces AMP_EN low and closes a VOUT park to
       VG, never SHORT. Not built yet.
     - open (overload_hold in signoff/pending)
   * - R21
     - A high trip at VDD - 0.2 V with 30 mV of tolerance trips on every
       slow-corner wake-up, whose output settles 0.518 V above VG at
       -5 pA and peaks at about 0.83 to 0.85 V.
     - false overloads at the function current at ss
     - Trips at VDD - 0.17 V and VG - 0.12 V, within 20 mV. Not built yet.
     - open (overload_hold in signoff/pending)
   * - R22
     - READY and OVER taken through the synchroniser move two to three
       clocks after the hold, while VOUT already sits at VG with READY
       high.
     - READY breaks its own definition
     - READY is the ready register AND NOT the latch, OVER the overload
       register OR the latch. Not built yet.
     - open (overload_hold in signoff/pending)
   * - R23
     - The overload logic adds about three flip-flops and 8 to 12 cells,
       1.7 to 3 nA asleep, against the 5.1 nA left under the powered-down
       row.
     - supply_powerdown margin
     - The sequencer without THRU and DIV was resynthesised and the supply
       bench run on it first: 73 cells against 169, and 30.7 nA powered
       down against 44.9 nA (``signoff sim signoff/blenaro.toml supply
       --corner tt_37C_1v20``, routed sequencer, extracted array), which
       leaves about 19 nA for the overload logic and the new blocks'
       sleep current (doc/logic.rst). The overload logic is not built yet.
     - open (overload_hold in signoff/pending)
   * - L4
     - x10_amp's divider returned (VOUT - VG)/Ru into the VG pin. On the
       VG source's impedance (1 kOhm on the benches) that moved the
       converter's reference, which the converter amplifies by its noise
       gain, 1 + the input capacitance over Cf, in the thousands in test
       mode with the lead on TEST_IN: the loop bench with x10_amp as VOUT's
       load read -73 deg at tt_37C_1v20 and -76 deg at ff_45C_1v32 in test
       mode, and the test-entry transient ran away.
     - blocks test_phase_margin, test_entry and the test path
     - R2 returns to VG_RET, a pin of its own joined to the same reference,
       and the loop bench loads VOUT with x10_amp and its divider. The
       trace's resistance adds to R2 (0.37% off the ratio with 1 kOhm).
     - loop and testentry at every corner; range100_ratio

The fix of L4 was reviewed once, by one reader with only the specification
and the plan with the change, by hand calculation:

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - The positive loop through the reference still closes through any
       impedance that VG and VG_RET share. With 1 kOhm common to both
       pins, the loop gain in test mode is about 45 with the 1 nF lead and
       5.3 with 100 pF (noise gain about 12,100 and 1,430), as before the
       change. The benches feed each pin through its own 1 kOhm from an
       ideal source, so they cannot show it; the shared impedance must stay
       under about 22 Ohm up to a few kHz.
     - high: the test path can oscillate in a system whose reference
       output is shared
     - Open. The circuit fix is to take the divider's current off the
       reference: a follower of VG driving R2 restored the margin at tt and
       ff but lost the core's operating point at ss_30C_1v08 and was not
       kept (doc/failures.rst). Until then the datasheet states the limit
       on the shared impedance.
     - open (vg_return in signoff/pending)
   * - W2
     - VG_RET's trace resistance adds to R2, so the gain is
       1 + 9 Ru/(Ru + R_ret): 0.37% low with 1 kOhm, 3.2% low with 10 kOhm,
       which fails range100_ratio.
     - low
     - The datasheet states the largest trace resistance, 2 kOhm, which
       keeps the error under 0.7%. The range bench runs with 1 kOhm.
     - range at every corner

READY at the fixed count was then found to rise on the slow corner's
overshoot at 45 C (row H1). Its fix, READY from a settle timer that follows
the string's R Cw, was reviewed once, by one reader with only the
specification and the plan with the change, by hand calculation and small
decks of single kit devices (rows S1 to S7).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - READY at the fixed count rose 2.8% off the final output at ss,
       45 C, 1.08 and 1.32 V.
     - blocks the function figure
     - READY also waits for settle_timer, which follows R Cw.
     - function_slow_hot
   * - S1
     - The timer capacitor is MIM, so MIM at 0.9 of typical shortens the
       timer by 10% where the string may settle later; with 3 sigma of
       replica mismatch the reader put READY up to 2% off at ss, 45 C and
       1.32 V.
     - high
     - Measured instead of estimated: with MIM and resistors at their best
       case the converter settles at 150.9 ms at ss and 45 C and 316.4 ms
       at 30 C (against 158.5 and 286.8 ms at the ss corner). The timer
       capacitor (12.7 pF) gives 0.92 to 0.99 R Cw at ss with typical MIM
       (timer bench), so MIM at 0.9 and 3 sigma still leave it after both.
     - timer_ratio at ss, 30 and 45 C, both supplies; crossings
   * - S2
     - The slow corner's records grow to about 0.6 s (wakeup), 1.2 s
       (testentry) and 1.7 s (rangechange), several times the CI time.
     - high
     - The records end on READY (a paused transient, then a fixed time
       past READY) instead of a fixed length, and the 1 GOhm wake-up keeps
       its 300 ms record. The whole run's time is stated with its figures.
     - whole run
   * - S3
     - A level stop in ngspice fires again on every resume, so the time
       past READY is never simulated; a READY that never rises has no
       limit; the error is read only at READY.
     - medium
     - Each stop is deleted before the next resume; each deck has a record
       limit and its post step fails a record without READY; the wakeup
       bench also gives the largest error from READY to the record's end.
     - ready_hold at every corner
   * - S4
     - The planned overload and autorange benches keep fixed schedules, so
       at ss their events would fall in settle.
     - medium
     - They will schedule from READY as the testentry and rangechange
       benches do. Not built yet.
     - open (overload_hold in signoff/pending)
   * - S5
     - The powered-down budget of the plan (44.9 nA measured) leaves too
       little for the overload logic, the timer's cells and its sleep
       current.
     - medium
     - The sequencer with the timer handshake has 81 cells (73 before),
       and the supply bench runs it routed with the timer in the core.
     - supply_powerdown; timer_sleep
   * - S6
     - With the bias off the comparator's second stage floats, and the
       inverter that drives DONE draws crowbar current asleep.
     - medium
     - The second stage is pulled to VDD while the bias is off or the timer
       is reset, its input to VSS, and the tail to VSS.
     - timer_sleep; supply_powerdown
   * - S7
     - A logic bench whose timer always ends late gives the same READY with
       the settle count cut from 90 to 9, so the planted fault escapes.
     - low
     - The bench's timer model ends before, on, just after and long after
       the count; the planted fault reads 1336 failures.
     - logic_bench and the settle_count fault

