Logic flow
==========

The sequencer (rtl/sequencer.sv) is judged three ways: at RTL by its Icarus
bench, as a layout by the stock OpenROAD flow, and on transistors by the
supply bench.

Range selection
---------------

RANGE_SEL[1:0] passes through a two-stage synchroniser like EN and TEST, so
a change reaches the state machine on the third clock edge after it. The
requested range is used in follow, settle and ready. Every other state keeps
the 10 GOhm configuration. After a change has completed, the switches stand
as follows.

.. list-table::
   :header-rows: 1

   * - State
     - RANGE_SEL
     - THRU
     - DIV
     - WIDE
     - Range
   * - sleep, bias, stop, park
     - any
     - 1
     - 0
     - 0
     - 10 GOhm
   * - follow, settle, ready
     - 00 or 11
     - 1
     - 0
     - 0
     - 10 GOhm
   * - follow, settle, ready
     - 01
     - 0
     - 1
     - 0
     - 100 GOhm
   * - follow, settle, ready
     - 10
     - 1
     - 0
     - 1
     - 1 GOhm

The range applies from the first edge of follow. A change in follow applies
at once and follow runs on. In settle or ready, every edge on which a
switch moves restarts settle with its whole 90 cycles and READY low, without
a new follow, because the loop is closed and WE already sits at VG. READY
therefore rises 90 cycles after the last switch moved. A change between 00
and 11 moves no switch and restarts nothing.

THRU and DIV move make-before-break, one edge apart, so that X is never left
open. THRU opens only while DIV is closed, and DIV opens only while THRU is
closed. WIDE drives T wide and WIDE together and moves on the first edge,
because THRU or DIV holds X throughout.

.. list-table::
   :header-rows: 1

   * - Change
     - First edge
     - Second edge
   * - 10 to 100 GOhm
     - DIV closes
     - THRU opens
   * - 100 to 10 GOhm
     - THRU closes
     - DIV opens
   * - 1 to 100 GOhm
     - DIV closes, WIDE opens
     - THRU opens
   * - 100 to 1 GOhm
     - THRU and WIDE close
     - DIV opens
   * - 10 to 1 GOhm, 1 to 10 GOhm
     - WIDE moves
     -

A request that changes during the make cycle, while both THRU and DIV are
closed, opens the switch that its own range does not use on the next edge.
On EN low from the 100 GOhm range, THRU closes on entry to stop and DIV
opens on entry to park, so both are closed during stop. SHORT then holds
VOUT at WE, so the divider draws almost nothing in that cycle. RST_N
returns every switch to 10 GOhm at once, and only then do THRU and DIV move
on the same instant.

The two bits are synchronised separately. A change of both bits at once
(00 to 11, or 01 to 10) can therefore be seen for one cycle as the code
between them, which moves the switches for that cycle and, in settle or
ready, restarts settle.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Built or judged by
   * - RTL bench
     - benches/sequencer_tb.sv in Icarus against its reference model
     - ``make -s logic``, bench ``logic`` (row logic_bench)
   * - Layout
     - OpenROAD-flow-scripts in FLOW_HOME (/opt/orfs/flow unless the
       environment sets it) on ihp-sg13g2, from synthesis to GDS
       (flow/config.mk, flow/sequencer.sdc), work folders in build/flow
     - ``make flow``, a build step before sign-off like ``make extracted``
   * - Layout figures
     - the router's count, the kit's KLayout DRC of the GDS, OpenSTA on the
       routed database (blenaro/flow.py, flow/sta.tcl)
     - bench ``flow`` (rows flow_violations, setup_slack, hold_slack)
   * - Transistors
     - the routed netlist as a subcircuit of the kit's sg13g2 standard
       cells (flow/gate_spice.py, build/flow/sequencer.spice)
     - ``make flow``; instantiated in benches/supply.sp (row
       supply_powerdown)

Logic bench
-----------

benches/sequencer_tb.sv runs the sequencer at its own counts and at short
counts, each against a reference model that counts up where the design
counts down and steps the switches by the rules above. Every
output is compared in the middle of every cycle, and an unknown output fails.
Apart from the model, a check on each design fails when THRU and DIV are
both open, when THRU opens while DIV was open in the cycle before, and when
DIV opens while THRU was open. A reset starts that check afresh.

The stimulus changes RANGE_SEL so that its synchronised value changes in
each of the seven states, from each code to each other code (84 cases). It
picks each new code from the counts of the cases not yet seen and sets it
three edges ahead of the state it aims at. EN and TEST change on the same
cycle as RANGE_SEL at least once in every state, and the make cycle is
turned back in both directions. Counters in the model fail the bench for
any case never reached. The bench stops with an error after 20,000 cycles
and prints ``failures = N`` last.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - CORNERS
     - slow fast, with the platform's 1.08 V 125 C and 1.32 V -40 C Liberty
     - the stock flow repairs one corner otherwise
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repair with margin at the fast corner
   * - DIE_AREA, CORE_AREA
     - 140 um square, core 20 um inside
     - the power ring needs a core of 100 um or more, 20 um inside the die
   * - SYNTH_ARGS
     - -nofsm
     - keeps the RTL's 3-bit state, where the flow's one-hot recoding
       costs 4 flip-flops
   * - DONT_BUFFER_PORTS
     - 1
     - every port buffer leaks, and the registers drive the 20 fF loads
   * - CTS_ARGS
     - sink clusters of 8, 100 um between buffers, sg13g2_buf_1 only, no
       dummy loads
     - Liberty's fanout limit of 8 binds the clock tree, and every clock
       cell leaks. CTS_ARGS replaces the flow's own arguments, so the
       cluster size and distance are given in it
   * - MAKE_TRACKS, FASTROUTE_TCL
     - 0.48 um across and 0.42 um up on Metal1 to Metal5, layer adjustment
       0.3
     - tracks on the cells' grid
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells break M1.b
   * - SYNTH_HDL_FRONTEND
     - slang (built into yosys)
     - the RTL is SystemVerilog
   * - NUM_CORES, TMPDIR
     - 3 (FLOW_CORES, 2 in the runs below), /tmp
     - other work shares the cores; abc hangs with a long TMPDIR

Constraints
-----------

flow/sequencer.sdc, in ns and pF. CLK is a 1 kHz clock with 0.2 ns setup and
0.05 ns hold uncertainty; every input is driven by an sg13g2_buf_4, every
output loads 20 fF, fanout is held to 8 and edges to 1 ns, and cell and net
delays carry 5% derates, early and late.

RST_N, EN, TEST and RANGE_SEL are asynchronous. EN, TEST and RANGE_SEL reach
only their synchronisers' first stages. A release of RST_N near a clock edge changes
nothing: while the synchronised EN is low, every register's next value is
its reset value. Their timing against the clock is therefore not checked
(no hold check), but their wiring keeps a bound of 10 ns from the pin to
each register, clock latency aside. The outputs are register outputs and
must settle within 100 ns of the clock edge, and move no earlier than the
edge.

Measuring
---------

``python3 -m blenaro.flow build/flow --work DIR`` (the flow bench's command)
reads what ``make flow`` built and refuses results older than the RTL, the
SDC or the flow's settings. route_violations adds two counts: the detailed
router's count after its last iteration (5_2_route.log), and the markers of
the kit's KLayout DRC (its run_drc.py on one thread, the main rule set with
the extra rules, and the antenna deck) on 6_final.gds. The density rules
(M1.j to M5.j, TM1.c, TM2.c, AFil.g, GFil.g) are left out: they are global
densities of the finished chip, which a 140 um block alone cannot meet
without fill; a run with them gave 9 markers, one for each of those rules.

setup_slack_ns and hold_slack_ns are the worst over the slow and fast
corners from OpenSTA in openroad: the routed 6_final.odb, the kit's Liberty
(libs.ref, whose tables equal the platform's), the committed SDC with
propagated clocks, and the flow's OpenRCX extraction (6_final.spef, one
extraction read at both corners). Any endpoint left untimed, a missing
corner, a slack that does not parse or a tool that fails ends the command
with an error and no figure.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Standard cells (fill aside)
     - 169, of them 27 flip-flops and 5 clock buffers; 2,678 um2, 28% of
       the core
     - ``make flow FLOW_CORES=2`` (6_report.log)
   * - Flow time
     - 66 s wall on 2 cores, synthesis to GDS
     - same run
   * - flow.route_violations
     - 0 (router 0 after 4 iterations, KLayout DRC 0)
     - ``signoff sim signoff/blenaro.toml flow --corner tt_37C_1v20``
   * - flow.setup_slack_ns
     - 8.6054 (slow), 9.4035 at fast: RST_N's 10 ns bound to a
       register's reset pin
     - same run
   * - flow.hold_slack_ns
     - 0.1335 (fast), 0.3848 at slow: test_sync to test_en
     - same run
   * - logic.failures
     - 0 (3,291 cycles, 138 range changes seen)
     - ``make -s logic``
   * - logic.failures with the settle_count fault
     - 2,152
     - ``git apply signoff/faults/settle_count.patch`` in a scratch copy,
       then ``make -s logic``
   * - logic.failures with the div_order fault
     - 147
     - ``git apply signoff/faults/div_order.patch`` in a scratch copy, then
       ``make -s -B build/logic/sequencer_tb.vvp`` and ``make -s logic``
   * - supply.powerdown_na
     - 44.876 with the sequencer on transistors
     - ``signoff sim signoff/blenaro.toml supply --corner tt_37C_1v20``
   * - supply.active_ua
     - 10.952
     - same run

Leakage of the range logic
--------------------------

Before the range logic, the sequencer had 142 cells, 24 of them flip-flops,
and the powered-down row read 42.004 nA, of which about 32.7 nA was the
sequencer's (the earlier whole run). The range logic adds 7 flip-flops (two
synchroniser stages for each bit and the THRU, DIV and WIDE registers).
Through the flow as it stood, the sequencer grew to 189 cells, and the row
read 52.648 nA, over its 50 nA limit. The flow was then changed one setting
at a time, each step through the whole flow in a scratch work folder with
the setting on the command line (``make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk WORK_HOME=DIR SETTING=VALUE finish``).

.. list-table::
   :header-rows: 1

   * - Step
     - Cells
     - Flip-flops
     - Clock tree
     - Port and repair buffers
     - supply.powerdown_na
   * - range logic, flow as before, no dummy clock load
     - 189
     - 31
     - 9 sg13g2_buf_4
     - 24
     - 52.648
   * - SYNTH_ARGS = -nofsm
     - 184
     - 27
     - 5 sg13g2_buf_4
     - 27
     -
   * - DONT_BUFFER_PORTS = 1
     - 169
     - 27
     - 5 sg13g2_buf_4
     - 12
     -
   * - clock tree of sg13g2_buf_1
     - 169
     - 27
     - 5 sg13g2_buf_1
     - 12
     - 44.876

The first row was measured with ``signoff sim signoff/blenaro.toml supply
--corner tt_37C_1v20`` on that build, the last is the result above. Without
the dummy load the flow's clock tree synthesis added an inverter with its
output open, which the gate netlist refuses, so every build leaves it out.
The row now stands 2.87 nA above the earlier whole run's 42.004 nA, a
difference that also holds any change in the analog blocks since that run.

The sequencer in the supply bench
---------------------------------

benches/supply.sp instantiates build/flow/sequencer.spice on the measured
VDD. Reset is released at 0.25 ms, EN, TEST and RANGE_SEL stay low and CLK
runs at 1 kHz with 100 ps edges, each input through 2 kOhm; the powered-down window
from 1 to 2 ms holds one whole clock period, so the figure counts the clock
tree's switching as well as the leakage. The sequencer's outputs drive
nothing: the core's controls come from the bench's sources, so that the
awake phases start within the 10 ms record. Left out: the routed wiring's
capacitance (0.505 pF in all, 55 fF on the clock nets, whose switching would
add about 0.07 nA at 1 kHz). flow/gate_spice.py writes each bit of the bus
RANGE_SEL as its own port (range_sel[1] and range_sel[0] become range_sel_1_
and range_sel_0_), in the order of SEQUENCER_PORTS in the Makefile.

Faults and what is not run
--------------------------

Two faults are planted in rtl/sequencer.sv. settle_count cuts the settle
count from 90 to 9 cycles. div_order lets THRU follow DIV, inverted and one
edge late, while DIV follows the request at once, so DIV opens a cycle
before THRU closes on the way back to 10 GOhm. Both are caught by
logic_bench (Results). In the whole run of 2026-12-25 (``.ci/run`` from a
clean clone) the faults check caught settle_count by logic_bench with 937
failures, on the bench as it stood before the range logic. An earlier
``signoff run signoff/blenaro.toml --only faults -j 3`` was stopped after
40 minutes, before its clean run of every row had finished.

The flow's ``make lvs`` fails as installed and is not run. Timing is judged
at the flow's slow and fast Liberty corners only; the analog corners do not
select standard-cell corners, so the flow bench has no corners of its own.
