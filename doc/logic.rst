Logic flow
==========

The sequencer (rtl/sequencer.sv) runs the converter's wake-up, test-mode
entry, range change and shut-down on the 1 kHz clock. It also runs the
settle timer (settle_timer), which decides with the settle count when READY
rises. It is judged three ways: at RTL by its Icarus bench, as a layout by
the stock OpenROAD flow, and on transistors by the supply bench.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 kHz clock
   * - rst_n
     - input
     - asynchronous reset, low active, returns every output to sleep at once
   * - en
     - input
     - asynchronous enable, through a two-stage synchroniser
   * - test
     - input
     - asynchronous test-mode request, through a two-stage synchroniser
   * - range_sel[1:0]
     - input
     - asynchronous range request, each bit through a two-stage synchroniser
   * - timer_done
     - input
     - asynchronous end of the settle timer's run, through a two-stage
       synchroniser
   * - bias_en
     - output
     - bias on
   * - amp_en
     - output
     - op-amp output stage on
   * - hold
     - output
     - WE held at VG
   * - short
     - output
     - VOUT tied to WE
   * - test_en
     - output
     - test path closed, TEST_IN clamp open, buffer input closed
   * - wide
     - output
     - the 1 GOhm string switched in (T wide and WIDE)
   * - ready
     - output
     - the output has settled
   * - timer_run
     - output
     - the settle timer runs, and is reset while it is low

THRU and DIV have gone with the 100 GOhm T-network, and so has the
make-before-break logic that moved them one edge apart. The 100 GOhm
reading is taken at VOUT_X10, which needs no switch.

States and registers
--------------------

The state is held in the output registers, with a fifth bit (leaving) that
tells stop from follow and park from bias. HOLD is the inverse of the
amp_en register and SHORT the inverse of the released register, each through
one inverter. The next-state terms are written for these seven codes alone,
so any other code is never reached from reset.

.. list-table::
   :header-rows: 1

   * - State
     - bias_en
     - amp_en
     - released
     - ready
     - leaving
     - Length
   * - sleep
     - 0
     - 0
     - 0
     - 0
     - 0
     - after reset, or EN low
   * - bias
     - 1
     - 0
     - 0
     - 0
     - 0
     - 2 cycles
   * - follow
     - 1
     - 1
     - 0
     - 0
     - 0
     - 2 cycles
   * - settle
     - 1
     - 1
     - 1
     - 0
     - 0
     - at least 90 cycles, until TIMER_DONE
   * - ready
     - 1
     - 1
     - 1
     - 1
     - 0
     - while EN is high
   * - stop
     - 1
     - 1
     - 0
     - 0
     - 1
     - 1 cycle
   * - park
     - 1
     - 0
     - 0
     - 0
     - 1
     - 1 cycle, then sleep

TIMER_RUN is a register apart from the state (see Settle timer).

TEST_EN follows the synchronised TEST in follow, settle and ready. A change
of TEST in any of them returns the sequence to the start of follow with
READY and TIMER_RUN low.

Bias, follow and settle are timed by a 7-bit LFSR (x^7 + x^6 + 1, period
127), the count. Each timed state loads its own start value on entry, and
bias and follow end on the edge after the count reaches all ones. Settle
ends on the first edge after that at which the synchronised TIMER_DONE is
high too, and until then the count stays at all ones. The start values are
computed from BIAS_CYCLES, FOLLOW_CYCLES and SETTLE_CYCLES at elaboration,
and a length outside 1 to 127 cycles, or a settle shorter than 3 cycles,
stops elaboration with an error. Reset leaves the count at zero, the LFSR's
locked state, which is never used because sleep loads the bias start value
on every edge.

Settle timer
------------

The settle timer charges a capacitor through a replica of the feedback
string's unit, so its run follows the string's R Cw over process and
temperature. TIMER_RUN starts it from the edge that opens SHORT and holds
it in reset while low. READY rises at the later of the 90-cycle count and
the timer, never earlier than the count alone would raise it.

.. list-table::
   :header-rows: 1

   * - State or event
     - TIMER_RUN
   * - sleep, bias, follow, stop, park
     - 0
   * - settle and ready
     - 1, from the edge that enters settle from follow
   * - first cycle of settle after a range change restarts it
     - 0, for exactly one cycle
   * - TEST change in settle or ready
     - 0 through follow, then 1 again with settle

TIMER_DONE passes through a two-stage synchroniser like EN, so a rise
reaches the state machine on the third clock edge after it. If TIMER_DONE
rises in the k-th clock period after TIMER_RUN rises (the first period
starts on that edge), READY rises max(90, k + 2) edges after TIMER_RUN
rises. A wake-up raises TIMER_RUN 7 edges after EN, so READY rises 97 edges
after EN when the timer ends in its first 88 periods.

The timer must drop TIMER_DONE within one clock period of TIMER_RUN falling,
so that the single low cycle of a restart resets it. The synchroniser can
still hold the last run's high for the first two cycles of the restarted
settle. The count covers them, because settle must last at least 3 cycles,
so READY never rises on a stale TIMER_DONE. A timer that never ends holds READY low for as
long as EN is high.

Range selection
---------------

RANGE_SEL[1:0] passes through a two-stage synchroniser like EN and TEST, so
a change reaches the state machine on the third clock edge after it. Only
code 10 switches in the wide string. Code 01 reads as 00, because the
100 GOhm reading is VOUT_X10. Code 11 also reads as 00 until the automatic
step to 1 GOhm is added.

.. list-table::
   :header-rows: 1

   * - State
     - RANGE_SEL
     - WIDE
     - Range at VOUT
   * - sleep, bias, stop, park
     - any
     - 0
     - 10 GOhm
   * - follow, settle, ready
     - 00, 01 or 11
     - 0
     - 10 GOhm
   * - follow, settle, ready
     - 10
     - 1
     - 1 GOhm

The range applies from the first edge of follow, and WIDE opens on the edge
that enters stop. A change in follow applies at once and follow runs on. A
change of WIDE in settle or ready restarts settle with its whole 90 cycles
and READY low, without a new follow, because the loop is closed and WE
already sits at VG. The restart also drops TIMER_RUN for one cycle, so the
timer starts again one edge after the count. READY therefore rises 93 edges
after the request (two synchroniser edges, the restart and 90 cycles of
settle) if the timer's new run ends in its first 87 periods, and later
otherwise. A change among 00, 01 and 11 moves nothing and restarts nothing.

The two bits are synchronised separately, so a change of both bits at once
can be seen for one cycle as a code between them. Between 00 and 11 that
code can be 10, which switches the wide string in for one cycle and, in
settle or ready, restarts settle. Between 01 and 10 it is 00 or 11, which
only delays the change by a cycle.

Steps
-----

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
     - ``make flow``, instantiated in benches/supply.sp (row
       supply_powerdown)
   * - Co-simulation
     - the RTL in Icarus through d_cosim (benches/sequencer_cosim.sv,
       benches/sequencer.inc)
     - ``make cosim``, read by the wakeup and testentry benches

Logic bench
-----------

benches/sequencer_tb.sv runs the sequencer at its own counts and at short
counts (bias 3, follow 1, settle 4), each against a reference model that
counts cycles up through a case statement of the states. Each design has
its own model of the settle timer, which raises TIMER_DONE a set number of
cycles after TIMER_RUN rises and drops it within a cycle of TIMER_RUN
falling, both at a point inside the period that moves from run to run.
Every output is compared with the model in the middle of every cycle, and
an unknown output fails, during reset too. TIMER_DONE is unknown until
reset has held TIMER_RUN low.

Checks apart from the model fail when WIDE is high in follow, settle or
ready while the code acted on is 00, 01 or 11 (and count the cycles checked
for each of those codes), when TIMER_RUN is high with SHORT closed, and
when READY rises without TIMER_DONE high at the three edges before, which
would be the last run's level after a restart. Absolute latencies are
checked without the model. On wake-up, TIMER_RUN must rise 7 edges after EN
and READY 7 + max(90, d + 3) edges after EN, for timer delays d of 0, 5,
60, 86, 87, 88, 89, 92, 150 and 420 cycles. When EN falls, TIMER_RUN must be
low on the third edge and bias removed on the fifth. For a range request in
settle or ready that moves the string, TIMER_RUN must be low on the third
edge alone, READY low from that edge and high again 3 + max(90, d + 4)
edges after the request, with SHORT open throughout. A request that keeps
the string must move nothing.

The stimulus changes RANGE_SEL so that its synchronised value changes in
each of the seven states, from each code to each other code (84 cases). It
picks each new code from the counts of the cases not yet seen and sets it
three edges ahead of the state it aims at. EN and TEST change on the same
cycle as RANGE_SEL at least once in every state. Outside the timed cases
each timer takes its delays in turn from 0, 12, 87, 2, 60, 1, 86 and 30
cycles, so most runs end before the count, as the settle_count fault
needs. With the timer at 400 cycles, the count done and held at all ones
is ended by a range change (the count must start again, so READY comes 93
edges after the request with a 20-cycle timer), by TEST, by TEST and
RANGE_SEL together, and by EN and RANGE_SEL together.

Counters in the model fail the bench for any case never reached, for a
range change that never restarted settle from settle or from ready, and
for a narrow code never checked. For each design they also fail it if
READY never came with the timer done before the count, on the count's last
cycle, one cycle after it and later, if READY never waited for the timer
after a restart, if the last run's TIMER_DONE never reached a restarted
settle, and if TIMER_RUN was never checked low in each state but ready and
high in settle and ready. The bench stops with an error after 20,000 cycles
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
     - keeps the RTL's state encoding, where the flow's one-hot recoding
       adds flip-flops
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
     - other work shares the cores, and abc hangs with a long TMPDIR

ABC keeps the flow's default speed script. Its area script (ABC_AREA=1)
gave 77 cells at synthesis against 61 for the same RTL.

Constraints
-----------

flow/sequencer.sdc, in ns and pF. CLK is a 1 kHz clock with 0.2 ns setup and
0.05 ns hold uncertainty. Every input is driven by an sg13g2_buf_4, every
output loads 20 fF, fanout is held to 8 and edges to 1 ns, and cell and net
delays carry 5% derates, early and late.

RST_N, EN, TEST, RANGE_SEL and TIMER_DONE are asynchronous. EN, TEST,
RANGE_SEL and TIMER_DONE reach only their synchronisers' first stages. A
release of RST_N near a clock edge changes nothing: while the synchronised
EN is low, every register's next value is its reset value, except the
count's, which sleep loads again on every edge and never reads. Their
timing against the clock is therefore not checked (no hold check), but
their wiring keeps a bound of 10 ns from the pin to each register, clock
latency aside. The outputs are register outputs, HOLD and SHORT through one
inverter each. They must settle within 100 ns of the clock edge and move no
earlier than the edge.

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
without fill. A run with them gave 9 markers, one for each of those rules.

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
     - 81: 25 flip-flops, 5 clock buffers, 5 hold delay cells
       (sg13g2_dlygate4sd3_1, one after each synchroniser's first stage),
       5 buffers on RST_N and 41 logic cells, 1,787 um2 in all (19% of
       the core)
     - ``make flow`` (3 cores, 6_report.log)
   * - Flow time
     - 40 s wall on 3 cores, synthesis to GDS and the SPICE netlist
     - same run
   * - flow.route_violations
     - 0 (router 9, 4 and 0 in its 3 iterations, KLayout DRC 0)
     - ``signoff sim signoff/blenaro.toml flow --corner tt_37C_1v20``
   * - flow.setup_slack_ns
     - 8.5633 (slow), 9.3948 at fast: RST_N's 10 ns bound to a count
       register's reset pin
     - same run
   * - flow.hold_slack_ns
     - 0.1301 (fast), 0.3815 at slow: the leaving register to amp_en
     - same run
   * - logic.failures
     - 0, over 5,865 cycles with 137 range changes and 21 restarts of
       settle (12 in settle, 9 in ready). READY came with the timer done
       before the count 25 times, on its last cycle 5 times, a cycle after 2
       times and later 6 times (3 of them after a restart). The last run's
       TIMER_DONE reached 20 restarted cycles.
     - ``make -s logic``
   * - logic.failures with the settle_count fault
     - 1,336
     - ``git apply signoff/faults/settle_count.patch`` in a scratch copy,
       then ``make -s -B build/logic/sequencer_tb.vvp`` and ``make -s logic``
   * - supply.powerdown_na
     - 33.334 with the routed sequencer on transistors, the extracted
       feedback array and the rest of the core on its schematic (x10_amp
       and settle_timer included)
     - ``signoff sim signoff/blenaro.toml supply --corner tt_37C_1v20``
   * - supply.active_ua
     - 12.319 in test mode, 7.149 in normal mode
     - same run

Cell count
----------

With THRU and DIV, the sequencer had 169 cells, 27 of them flip-flops, and
the powered-down row read 44.876 nA. The logic was then rewritten for
fewer cells, one step at a time, each counted by the flow's synthesis
step on a scratch copy of the RTL (``make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk WORK_HOME=DIR synth``, synth_stat.txt).

.. list-table::
   :header-rows: 1

   * - RTL
     - Cells at synthesis
     - Flip-flops
   * - with THRU and DIV, as committed before
     - 155
     - 27
   * - THRU, DIV and their logic removed, 3-bit state, case statement
     - 144
     - 25
   * - state held in the output registers, case statement
     - 106
     - 22
   * - next-state terms written for the seven codes
     - 74
     - 22
   * - LFSR timer in place of the binary down counter
     - 61
     - 22
   * - TIMER_DONE's synchroniser, the TIMER_RUN register and the count held
       at all ones (rtl/sequencer.sv)
     - 67
     - 25

Through the whole flow, the LFSR row gave 73 cells, and the powered-down
row fell from 44.876 to 30.684 nA. That difference also holds the core's
own change in the same interval (x10_amp added, the THRU and DIV switches
removed). The last row gives the 81 cells of Results. Its count term
tests done in the branch of each state. With one test shared by bias,
follow and settle, the same logic gave 75 cells at synthesis.

Leakage of the range logic
--------------------------

Before the range logic, the sequencer had 142 cells, 24 of them flip-flops,
and the powered-down row read 42.004 nA, of which about 32.7 nA was the
sequencer's (the earlier whole run). Through the flow as it stood, the
range logic with THRU, DIV and WIDE grew the sequencer to 189 cells, and
the row read 52.648 nA, over its 50 nA limit. The flow was then changed
one setting at a time, each step through the whole flow in a scratch work
folder with the setting on the command line (``make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk WORK_HOME=DIR SETTING=VALUE finish``). These
settings stay in force.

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

The first and last rows were measured with ``signoff sim
signoff/blenaro.toml supply --corner tt_37C_1v20`` on those builds. Without
the dummy load the flow's clock tree synthesis added an inverter with its
output open, which the gate netlist refuses, so every build leaves it out.

The sequencer in the supply bench
---------------------------------

benches/supply.sp instantiates build/flow/sequencer.spice on the measured
VDD. Reset is released at 0.25 ms, EN, TEST and RANGE_SEL stay low and CLK
runs at 1 kHz with 100 ps edges, each of them through 2 kOhm. TIMER_DONE
comes from the core's own settle timer. The powered-down window from 1 to
2 ms holds one whole clock period, so the figure counts the clock tree's
switching as well as the leakage. The sequencer's outputs drive nothing:
the core's controls come from the bench's sources, so that the awake phases
start within the 10 ms record. Left out is the routed wiring's capacitance
(0.331 pF in all in 6_final.spef, 54 fF on the clock nets, whose switching
would add about 0.07 nA at 1 kHz). flow/gate_spice.py writes each bit of the bus RANGE_SEL
as its own port (range_sel[1] and range_sel[0] become ``range_sel_1_`` and
``range_sel_0_``), in the order of SEQUENCER_PORTS in the Makefile.

Faults and what is not run
--------------------------

One fault is planted in rtl/sequencer.sv. settle_count cuts the settle
count from 90 to 9 cycles, and logic_bench catches it (Results). It shows
only in runs whose timer ends before the count, as most of the bench's runs
do. The div_order fault, which let DIV open a cycle before THRU closed, was
removed with THRU, DIV and the make-before-break logic that it tested. In
the whole run of 2026-12-25 (``.ci/run`` from a clean clone) the faults
check caught settle_count by logic_bench with 937 failures, on the bench as
it stood before the range logic. An earlier ``signoff run
signoff/blenaro.toml --only faults -j 3`` was stopped after 40 minutes,
before its clean run of every row had finished.

The flow's ``make lvs`` fails as installed and is not run. Timing is judged
at the flow's slow and fast Liberty corners only. The analog corners do not
select standard-cell corners, so the flow bench has no corners of its own.
