Logic flow
==========

The sequencer (rtl/sequencer.sv) is judged three ways: at RTL by its Icarus
bench, as a layout by the stock OpenROAD flow, and on transistors by the
supply bench.

.. list-table::
   :header-rows: 1

   * - Step
     - What runs
     - Built or judged by
   * - RTL bench
     - benches/sequencer_tb.sv in Icarus against its reference model
     - ``make -s logic``, bench ``logic`` (row logic_bench)
   * - Layout
     - OpenROAD-flow-scripts in $FLOW_HOME on ihp-sg13g2, from synthesis to
       GDS (flow/config.mk, flow/sequencer.sdc), work folders in build/flow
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
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree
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
     - 3 (FLOW_CORES), /tmp
     - other work shares the cores; abc hangs with a long TMPDIR

Constraints
-----------

flow/sequencer.sdc, in ns and pF. CLK is a 1 kHz clock with 0.2 ns setup and
0.05 ns hold uncertainty; every input is driven by an sg13g2_buf_4, every
output loads 20 fF, fanout is held to 8 and edges to 1 ns, and cell and net
delays carry 5% derates, early and late.

RST_N, EN and TEST are asynchronous. EN and TEST reach only their
synchronisers' first stages. A release of RST_N near a clock edge changes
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
     - 142, of them 24 flip-flops; 2,350 um2, 25% of the core
     - ``make flow`` (6_report.log)
   * - Flow time
     - 49 s wall on 3 cores, synthesis to GDS
     - ``make flow``
   * - flow.route_violations
     - 0 (router 0 after 4 iterations, KLayout DRC 0)
     - ``signoff sim signoff/blenaro.toml flow --corner tt_37C_1v20``
   * - flow.setup_slack_ns
     - 8.7259 (slow), 9.4623 at fast: RST_N's 10 ns bound to a
       register's reset pin
     - same run
   * - flow.hold_slack_ns
     - 0.1393 (fast), 0.4048 at slow: en_sync to test_en
     - same run
   * - logic.failures
     - 0 (1,410 cycles)
     - ``make -s logic``
   * - logic.failures with the settle_count fault
     - 937
     - ``git apply signoff/faults/settle_count.patch`` in a scratch copy,
       then ``make -s logic``
   * - supply.powerdown_na
     - 42.004 with the sequencer on transistors; 9.349 before, without it
     - ``signoff sim signoff/blenaro.toml supply --corner tt_37C_1v20``
   * - supply.active_ua
     - 10.949 with the sequencer; 10.916 before
     - same run

The sequencer thus draws about 32.7 nA of the 50 nA powered-down budget at
tt_37C_1v20, nearly all of it leakage: the Liberty's typical leakage at
25 C adds up to 23.6 nA for these cells.

The sequencer in the supply bench
---------------------------------

benches/supply.sp instantiates build/flow/sequencer.spice on the measured
VDD. Reset is released at 0.25 ms, EN and TEST stay low and CLK runs at
1 kHz with 100 ps edges, each input through 2 kOhm; the powered-down window
from 1 to 2 ms holds one whole clock period, so the figure counts the clock
tree's switching as well as the leakage. The sequencer's outputs drive
nothing: the core's controls come from the bench's sources, so that the
awake phases start within the 10 ms record. Left out: the routed wiring's
capacitance (0.505 pF in all, 55 fF on the clock nets, whose switching would
add about 0.07 nA at 1 kHz).

Faults and what is not run
--------------------------

In the whole run of 2026-12-25 (``.ci/run`` from a clean clone) the faults
check caught settle_count by logic_bench with 937 failures. An earlier
``signoff run signoff/blenaro.toml --only faults -j 3`` was stopped after
40 minutes, before its clean run of every row had finished.

The flow's ``make lvs`` fails as installed and is not run. Timing is judged
at the flow's slow and fast Liberty corners only; the analog corners do not
select standard-cell corners, so the flow bench has no corners of its own.
