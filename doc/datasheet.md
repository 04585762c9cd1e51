# Blenaro datasheet

Blenaro is a duty-cycled picoampere transimpedance front end for the working
electrode of an implantable potentiostat, on IHP SG13G2. It holds the
electrode at a 0.3 V virtual ground and gives an output of VG minus the
electrode current times about 10 GOhm at the typical corner on VOUT, or
1 GOhm with a wide string switched in beside the first, and VG plus ten
times VOUT's excursion, about 100 GOhm in the 10 GOhm range, on VOUT_X10.
The feedback element is a string of 280 off-state sg13_lv_pmos units, each
in its own n-well, with a small cap_cmim across it and three grading
capacitors from string taps to its output end, which is VOUT. The 1 GOhm
range adds a string of 280 units of nine times the gate width, with its own
Cf and two grading capacitors, between a T-switch on WE and a transmission
gate on VOUT. A two-stage
amplifier outside the loop (x10_amp), with a 9:1 rhigh divider as its
feedback, drives VOUT_X10, so both readings are available at once and the
100 GOhm reading needs no range change. A two-stage Miller op-amp closes the loop, a
beta-multiplier biases it, T-switches hold the electrode and the output at
VG while the converter sleeps, and a synchronous sequencer wakes it on a
1 kHz clock. A test path joins a bench current on TEST_IN to the electrode,
and a second op-amp as a follower reads the electrode back on VSENSE.

The gain is not held over process and temperature, because the string's
resistance is a subthreshold current. The transimpedance on transistors is
10.0 GOhm at tt_37C_1v20, 93.5 GOhm at ss_30C_1v08 and 1.30 GOhm at
ff_45C_1v32 (model bench at each corner, ``make model-records``,
doc/model.rst), and it is measured in the field through the test path.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground and substrate |
| VG | input | virtual ground, 0.3 V from the system reference |
| VG_RET | input | return of x10_amp's divider, joined to the same 0.3 V reference on a trace of its own |
| WE | analog input | working electrode node |
| VOUT | analog output | VG minus the input current times the array resistance; currents leaving WE give outputs above VG |
| VOUT_X10 | analog output | VG plus ten times (VOUT - VG), the 100 GOhm reading; parked at VG in sleep |
| TEST_IN | analog input | test current pin, joined to WE in test mode and clamped to VG otherwise |
| VSENSE | analog output | WE buffered, valid in test mode |
| CLK | input | 1 kHz clock |
| RST_N | input | asynchronous reset, low active, puts the converter to sleep |
| EN | input | asynchronous enable, starts the wake-up |
| TEST | input | asynchronous test-mode request |
| RANGE[1:0] | input | asynchronous range request: 00 the 10 GOhm string (also after reset), 10 the 1 GOhm range, 01 and 11 read as 00 |
| READY | output | the output has settled: rises at the later of the settle count and the settle timer, falls when EN falls or a request restarts settle |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 30 to 45 C |
| Electrode | 20 pF in parallel with 1 TOhm to VG |
| Output loads | 2 pF on VOUT, VOUT_X10 and VSENSE |
| Test lead | up to 1 nF behind 1 kOhm on TEST_IN |
| Output range | 20 to 200 mV above VG for the linearity row |

The corners of sign-off are tt_37C_1v20, ss_30C_1v08 (slow transistors,
resistors and capacitors at their worst case) and ff_45C_1v32 (fast, at their
best case).

## Modes and wake-up

| State | BIAS_EN | AMP_EN | HOLD | SHORT | TEST_EN | READY | Length |
|---|---|---|---|---|---|---|---|
| sleep | 0 | 0 | 1 | 1 | 0 | 0 | after reset, or while EN is low |
| bias | 1 | 0 | 1 | 1 | 0 | 0 | 2 cycles |
| follow | 1 | 1 | 0 | 1 | TEST | 0 | 2 cycles |
| settle | 1 | 1 | 0 | 0 | TEST | 0 | 90 cycles, and until the settle timer has run |
| ready | 1 | 1 | 0 | 0 | TEST | 1 | while EN is high |
| stop | 1 | 1 | 0 | 1 | 0 | 0 | 1 cycle |
| park | 1 | 0 | 1 | 1 | 0 | 0 | 1 cycle, then sleep |

HOLD ties WE to VG and SHORT ties VOUT to WE. In sleep both are closed, so
the electrode and the output sit at VG. EN and TEST pass through two-stage
synchronisers. With EN raised 0.5 ms before a clock edge, bias starts 2.5 ms
later, follow at 4.5 ms, settle at 6.5 ms and READY rises 96.5 ms after EN
where the settle timer has run by then, as at tt and ff. In follow the
op-amp is a unity follower through SHORT and charges the electrode to VG
plus its own offset, so that release does not send the offset to the
output multiplied by the electrode over Cf.

READY also waits for the settle timer. The graded string settles in about
0.5 to 0.7 of its R Cw, and R Cw follows the units' off-current over
process and temperature while the wells' and grading capacitances stay
(59 ms at tt_37C_1v20, 566 ms at ss_30C_1v08), so no fixed count gives
READY its meaning at every corner. settle_timer charges 12.7 pF of cap_cmim
from VSS up to VG through three single fingers of the string's unit in
series, each in its own well with gate and well on its upper node, so its
time follows R Cw, and a comparator with a thick-oxide input pair drives
TIMER_DONE when the timer node passes VG. The sequencer's TIMER_RUN starts
the timer on the edge that opens SHORT and holds it reset outside settle
and ready, and a change of range that restarts settle drops TIMER_RUN for
one cycle, so the timer restarts with the count. TIMER_DONE passes through
a two-stage synchroniser, and READY rises on the third clock edge after the
timer ends where that is later than the count.

| Run (timer bench) | Timer | String | Timer over R Cw | READY after EN, wakeup bench |
|---|---|---|---|---|
| tt_37C_1v20 | 50.0 ms | 10.0 GOhm | 0.86 | 96.5 ms (count) |
| tt, 30 C, 1.08 V | 74.1 ms | 14.4 GOhm | 0.88 | |
| ff_45C_1v32 | 5.6 ms | 1.30 GOhm | 0.74 | 96.5 ms (count) |
| ss_30C_1v08 | 551 ms | 95.9 GOhm | 0.99 | 560.5 ms |
| ss, 45 C, 1.08 V | 224 ms | 40.4 GOhm | 0.95 | 233.5 ms |
| ss, 45 C, 1.32 V | 217 ms | 40.4 GOhm | 0.92 | 226.5 ms |

R Cw here is 280 reference units times the generator's Cw of 5.82 pF. The
timer figures are from ``signoff sim signoff/blenaro.toml timer --corner
NAME`` (with ``--at temp=`` and ``--at vdd=`` for the crossings) and the
READY times from the wakeup bench at the same conditions, both on
2026-12-26 with the settle timer as built (transistors; the timer and the
bias as schematics, both arrays extracted in the wakeup bench). With slow transistors the
converter settles within 1% in 0.51 to 0.66 R Cw, with MIM at either end,
and the timer's mismatch is 3.1% sigma over its mean (30 samples at tt).
The timer draws about 0.14 uA at tt with its comparator and 0.07 nA asleep.
In the whole run of 2026-12-26 the timer bench's first operating point,
asleep with the bias and the run line off, converged only through ngspice's
transient fallback (signoff's note); its transient figures, above, were not
checked against a start that converged on its own.

The 10 and 100 GOhm readings need no request: VOUT carries the first and
VOUT_X10 the second, at every moment that READY is high. The string is
requested on RANGE, which passes through a two-stage synchroniser like EN
and TEST. The request applies from the start of follow, and sleep, bias,
stop and park keep the 10 GOhm string alone. A change of the applied string
in settle or ready restarts settle with READY low and no new follow,
because the loop is closed and WE already sits at VG plus the offset. In
follow the new string applies at once. RANGE 01 and 11 read as 00. The
sequencer's WIDE closes T wide and the WIDE gate together, and while it is
low both ends of the wide string are held at VG, so that its wells do not
pull its nodes below VG (doc/logic.rst has the sequence for every request
and state).

| Output | RANGE | Transimpedance at tt_37C_1v20 |
|---|---|---|
| VOUT | 00 (01 and 11 read as 00) | 10.0 GOhm |
| VOUT | 10 | 1.0 GOhm |
| VOUT_X10 | 00 | 100 GOhm |
| VOUT_X10 | 10 | 10 GOhm |

x10_amp is powered with the bias (BIAS_EN) and parks VOUT_X10 at VG while
it is off. Its divider returns (VOUT - VG)/Ru into VG_RET, a pin of its own
that the system joins to the same reference: about 74 nA at the top of
VOUT_X10's window (VOUT 20 mV above VG), and at most (VDD - VG)/(10 Ru),
about 0.3 uA, once VOUT_X10 clips at its rail. VG carries none of it. The
converter amplifies any movement of VG by its noise gain, 1 + the input
capacitance over Cf, which in test mode with a lead on TEST_IN is in the
thousands, so a divider current on VG's source impedance closed a positive
loop and the converter oscillated in test mode (doc/failures.rst). The
resistance of VG_RET's trace adds to R2: the benches' 1 kOhm puts VOUT_X10's
slope 0.37% under ten times VOUT's (x10 bench at tt_37C_1v20, schematic,
whole run of 2026-12-25: slope 9.961), so VG_RET's trace must stay under
2 kOhm (0.7%). VG and VG_RET must share no more than about 22 Ohm of
impedance up to a few kHz (a hand calculation of the design review, W1):
the divider's current on a shared impedance
still moves VG, and in test mode the converter's noise gain then closes the
same positive loop (doc/design_review.rst, W1). Both outputs are read
against the VG pin.

Test mode is requested on TEST. Any change of TEST returns the sequence to
the start of follow with READY low, TEST_EN closes the test switch, opens
the TEST_IN clamp and connects the readback buffer, and READY rises again
after follow and settle. On EN low the sequence passes through stop and park,
so WE is never left floating and the bias is removed last.

## Design values

| Quantity | Value | Source |
|---|---|---|
| Feedback array | 280 units, sg13_lv_pmos W = 69 um (12 x 5.75 um), L = 0.2 um | doc/array_sizing.rst |
| Array resistance | 10.02 GOhm tt, 95.9 GOhm ss, 1.30 GOhm ff | unit bench, doc/array_sizing.rst |
| Cf and grading capacitors | Cf 0.084 pF across the string; 0.74, 1.68 and 0.66 pF from the nodes after units 81, 137 and 232 to the string's output end (cap_cmim, typical) | cells/feedback_gen.py, doc/array_sizing.rst |
| Wide string | 280 units, sg13_lv_pmos W = 621 um (108 x 5.75 um in three rows), L = 0.2 um; 1.11 GOhm at tt alone (array_wide bench), 1.0 GOhm in parallel with the 10 GOhm string | cells/feedback_gen.py, doc/layout.rst |
| Wide string's capacitors | Cf 0.72 pF across the wide string; 0.92 and 8.83 pF (two pieces) from the nodes after units 87 and 146 to its output end (cap_cmim, typical) | cells/feedback_gen.py, doc/array_sizing.rst |
| Wide string's switches | T wide, a T-switch as on HOLD, SHORT and TEST; WIDE, a transmission gate of 2/0.13 um NMOS and 4/0.13 um PMOS; one 0.3/0.13 um NMOS to VG at each end | cells/feedback_network_wide.spice |
| Range divider | R1 nine rhigh units of 1.5 by 290 um from VOUT_X10 to x10_amp's inverting input, R2 one unit (Ru, about 270 kOhm at tt) from there to VG, a dummy unit at each end | cells/range_divider.spice |
| x10_amp | thin-oxide input pair 20/20 um, cascoded NMOS mirror 6/18 um under 4/4 um, sink 3/8 um, load six bias units, 0.6 pF Miller capacitor with about 73 kOhm nulling resistor; 1.27 uA at tt, 0.76 at ss and 2.16 at ff with its bias reference, which follows beta_bias's current over the corners (``signoff sim signoff/blenaro.toml x10_span`` at each corner) | cells/x10_amp.spice |
| Well capacitance of the string, Cw | 5.93 pF at tt, wells and wiring | doc/array_sizing.rst |
| Feedback array layout | 239.3 um by 129.9 um, 31,080 um2 | doc/layout.rst |
| Wide array layout | 559.9 um by 312.7 um, 175,074 um2 | doc/layout.rst |
| Op-amp | 2 uA tail, thick-oxide input pair 160/1 um, mirror 32/4 um, 4 uA output stage, 5.5 pF Miller capacitor with about 73 kOhm nulling resistor | cells/miller_opamp.spice |
| Sequencer | bias 2 cycles, follow 2 cycles, settle 90 cycles and until the settle timer has run, at 1 kHz | rtl/sequencer.sv |
| Settle timer | three sg13_lv_pmos of one 5.75/0.2 um finger in series, 12.7 pF of cap_cmim in four 46 um squares, thick-oxide reset and comparator on a quarter of a bias output | cells/settle_timer.spice |

## Electrical characteristics

Every converter figure comes from ngspice on the kit's transistor models with
both feedback arrays as their extracted layouts (Magic, wiring capacitance,
each unit's fingers merged into one device) and the op-amps, x10_amp, its
divider, the bias and the switches as schematics. The sequencer runs in Icarus inside the same ngspice run
through d_cosim where the bench needs it. Source names what each figure
simulates.

<!-- characteristics: generated by doc/results_table.py; do not edit -->

Values at each corner from the whole run `signoff run signoff/blenaro.toml` of 2026-12-26. A blank cell is a corner that the row does not name.

| Parameter | Limit | tt_37C_1v20 | ss_30C_1v08 | ff_45C_1v32 | Unit | Source |
|---|---|---|---|---|---|---|
| Transimpedance at -5 pA after the wake-up sequence, whole circuit, typical corner | at least 9, at most 11 | 9.995 |  |  | GOhm | transistors, extracted arrays |
| Output error against its final value when READY rises, whole circuit with sequencer | at most 1 | 0.03266 | 0.39 | 0.009078 | % | transistors, extracted arrays |
| Deviation from the best-fit line, outputs 20 to 200 mV above the virtual ground | at most 2 | 1.444 | 1.569 | 1.386 | % | transistors, extracted arrays |
| Enable to within 1% of the final output at -5 pA | at most 100 | 41.62 | 281.1 | 10.12 | ms | transistors, extracted arrays |
| Phase margin of the converter loop with the electrode load | at least 45 | 106.1 | 103.9 | 63.55 | deg | transistors, extracted arrays |
| Leakage into the input node, no signal, test path off | at most 50 |  |  | 23.29 | fA | transistors, extracted arrays |
| Virtual-ground offset by mismatch, untrimmed, 3 sigma | at least -20, at most 20 | 3.545 (3sigma of 30 samples) |  |  | mV | transistors, extracted arrays |
| Test-mode slope between -0.5 and -2 pA against the normal-mode slope | at most 1 | 0.002664 | 0.06351 | 0.001026 | % | transistors, extracted arrays |
| Supply current, active | at most 20 | 12.32 |  |  | uA | transistors, extracted arrays |
| Supply current, powered down | at most 50 | 33.33 |  |  | nA | transistors, extracted arrays, routed sequencer on the kit's cells |
| Input-referred noise from 0.1 Hz to 1 kHz, rms, from .noise | at most 0.2 | 0.3241 |  |  | pA | transistors, extracted arrays |
| Phase margin of the op-amp as a follower through the output short during wake-up, electrode attached | at least 45 | 69.87 | 57.92 | 75.42 | deg | transistors, extracted arrays |
| Phase margin of the readback buffer with its pin load | at least 45 | 121.9 | 123.1 | 58.85 | deg | transistors, schematic |
| Bias current within 2% of its final value after power-down release and after a supply ramp | at most 4 | 0.09757 | 0.09782 | 0.09731 | ms | transistors, schematic |
| Verilog-A model against the transistors, output at -5 pA | at most 3 | 0.002306 |  |  | % | model against transistors, schematic array |
| Sequencer bench and reset test in Icarus, failures and unknown outputs | at most 0 | 0 |  |  |  | RTL in Icarus |
| Sequencer through the stock OpenROAD flow, routing and DRC violations | at most 0 | 0 |  |  |  | routed sequencer, OpenROAD |
| Worst setup slack over the slow and fast corners with a 5% derate | at least 0 | 8.563 |  |  | ns | routed sequencer, OpenSTA |
| Worst hold slack over the slow and fast corners with a 5% derate | at least 0 | 0.1301 |  |  | ns | routed sequencer, OpenSTA |
| Phase margin of the converter in test mode, the lower of a 100 pF and a 1 nF lead behind 1 kOhm on TEST_IN | at least 45 | 87.48 | 95.84 | 69.93 | deg | transistors, extracted arrays |
| Output error against the settled test-mode output when READY rises again after TEST is raised in ready, 100 pF lead on TEST_IN | at most 1 | 0.02469 | 0.3818 | 0.0139 | % | transistors, extracted arrays |
| Output error against its final value when READY rises, slow transistors at 45 C and both ends of the supply | at most 1 |  | 0.4769 |  | % | transistors, extracted arrays |
| Largest output error against its final value from READY's rise to the end of the wake-up record (300 ms after EN, or 30 ms past a later READY) | at most 1 | 0.03266 | 0.399 | 0.01133 | % | transistors, extracted arrays |
| Test-mode entry as in test_entry, on each of the offset row's 30 mismatch samples, which include its largest offset | at most 1 | 0.01949 |  |  | % | transistors, extracted arrays |
| Transimpedance between 0 and -1 pA on VOUT_X10, the 100 GOhm range | at least 90, at most 110 | 99.79 |  |  | GOhm | transistors, extracted arrays |
| Slope of VOUT_X10 over that of VOUT against 10, at the two currents that put VOUT_X10 20 and 200 mV above VG | at most 1 | 0.3907 | 0.3075 | 0.5431 | % | transistors, extracted arrays |
| Deviation from the best-fit line of VOUT_X10, outputs 20 to 200 mV above VG | at most 2 | 0.1285 | 0.5687 | 0.1255 | % | transistors, extracted arrays |
| Phase margin of x10_amp at its gain of ten with range_divider and the 2 pF VOUT_X10 pin load | at least 45 | 69.73 | 74.82 | 63.49 | deg | transistors, schematic |
| Input offset of x10_amp by mismatch, 3 sigma, so that it adds under 20 mV on VOUT_X10 | at least -2, at most 2 | 1.8204 (3sigma of 30 samples) |  |  | mV | transistors, extracted arrays |
| VOUT_X10 within 1% of its 200 mV excursion after VOUT returns into the span from beyond either end | at most 100 | 12.77 | 27.16 | 12.45 | us | transistors, extracted arrays |
| Supply current of x10_amp asleep, its share of the powered-down budget | at most 0.3 | 0.0857 |  |  | nA | transistors, extracted arrays |
| Test-mode slope of VOUT_X10 against its normal-mode slope, at the two currents that span its output window | at most 1 | 0.001825 | 0.08834 | 0.001563 | % | transistors, extracted arrays |
| Transimpedance between -10 and -100 pA on VOUT, the 1 GOhm range | at least 0.9, at most 1.1 | 0.9946 |  |  | GOhm | transistors, extracted arrays |
| Deviation from the best-fit line of VOUT in the 1 GOhm range, outputs 20 to 200 mV above VG | at most 2 | 1.494 | 1.656 | 1.39 | % | transistors, extracted arrays |
| Test-mode slope against the normal-mode slope in the 1 GOhm range, at the two currents that span its output window | at most 1 | 0.01585 | 0.0353 | 0.0007585 | % | transistors, extracted arrays |
| Phase margin of the converter with the electrode in the 1 GOhm range | at least 45 | 94.17 | 92.83 | 96.76 | deg | transistors, extracted arrays |
| Phase margin of the converter in test mode in the 1 GOhm range, the lower of a 100 pF and a 1 nF lead behind 1 kOhm on TEST_IN | at least 45 | 97.75 | 101.5 | 72.6 | deg | transistors, extracted arrays |
| Phase margin of the follow phase in the 1 GOhm range, the lower of normal and test mode | at least 45 | 69.5 | 57.85 | 74.88 | deg | transistors, extracted arrays |
| Enable in the 1 GOhm range to within 1% of the final output at -50 pA | at most 100 | 20.75 | 65.78 | 8.526 | ms | transistors, extracted arrays |
| Leakage into WE in the 1 GOhm range with no signal, the wide string's first well included | at most 200 |  |  | 138.1 | fA | transistors, extracted arrays |
| Settle timer's time over the 10 GOhm string's R Cw (280 reference units, the generator's Cw of 5.82 pF), slow transistors at both ends of temperature and supply | at least 0.8 |  | 0.988 |  |  | transistors, extracted arrays |
| Settle timer's time over R Cw by mismatch, sigma over mean of 30 samples | at most 0.06 | 0.031286 (sigma/mean of 30 samples) |  |  |  | transistors, extracted arrays |
| Supply current of the settle timer asleep, its share of the powered-down budget | at most 0.3 | 0.06902 |  |  | nA | transistors, extracted arrays |
| VOUT within 1% of its settled value after RANGE goes 00 to 10 and back in ready, from the request, at a current inside both ranges' windows | at most 100 | 35.5 | 309.2 | 6.933 | ms | transistors, extracted arrays |
| Transimpedance of the Verilog-A model at -5 pA, its parameters from the block simulations of the same run | at least 9, at most 11 | 9.986 |  |  | GOhm | model, parameters from block simulations |

<!-- end of characteristics -->

### Zero-input output offset

The wells leak into the string, so the output stands above VG with no input
current. About half of the string's well leakage reaches the output as an
error current, and the first well's leaks straight into WE. The
transimpedance is therefore taken as the output difference between -5 pA and
zero, over 5 pA.

<!-- offsets: generated by doc/results_table.py; do not edit -->

Settled converter at zero input, wakeup bench of the whole run of 2026-12-26 (transistors, extracted arrays).

| Corner | Output offset above VG | Input offset |
|---|---|---|
| tt_37C_1v20 | 10.83 mV | 0.411 mV |
| ss_30C_1v08 | 50.93 mV | 0.565 mV |
| ff_45C_1v32 | 3.73 mV | 0.324 mV |

<!-- end of offsets -->

### Ranges

Each output's window is the span of input current that puts it 20 to
200 mV above VG. VOUT_X10 carries ten times VOUT's zero-input output, so at
ss_30C_1v08 its window lies at positive currents (into WE), and negative
currents take it to its rail after about -0.13 pA. The two windows meet
where VOUT_X10 is 200 mV above VG and VOUT 20 mV. Beyond its window
VOUT_X10 clips at its rail while VOUT still reads, and it comes back once
VOUT returns. In the 1 GOhm range VOUT's window lies ten times further out,
and it overlaps the 10 GOhm window only in a band near the latter's top
(-15.7 to -19.1 pA at tt_37C_1v20 in the table below, whole run of
2026-12-26, extracted arrays), where the range change is judged.

<!-- ranges: generated by doc/results_table.py; do not edit -->

Each output's slope between the two currents that put it 20 mV and 200 mV above VG, whole run of 2026-12-26 (transistors, extracted arrays). Positive currents flow into WE and lower the output. The span extends the window's line to 150 mV from either rail, where the output stage still keeps its gain at the top; it is an estimate, not a simulated point, and its ends are the currents that put the output 150 mV above VSS and 150 mV below VDD.

| Corner | Output | Gain in the window | Current at 20 mV | Current at 200 mV | Span, linear estimate | Source |
|---|---|---|---|---|---|---|
| tt_37C_1v20 | VOUT, 10 GOhm | 9.903 GOhm | -0.915 pA | -19.1 pA | +16.3 to -74.6 pA | linearity bench |
| tt_37C_1v20 | VOUT, 1 GOhm | 0.988 GOhm | -15.7 pA | -198 pA | +156 to -755 pA | range bench |
| tt_37C_1v20 | VOUT_X10, 100 GOhm | 99.86 GOhm | +0.877 pA | -0.926 pA | +2.58 to -6.43 pA | range bench |
| ss_30C_1v08 | VOUT, 10 GOhm | 95.97 GOhm | +0.319 pA | -1.56 pA | +2.09 to -6.04 pA | linearity bench |
| ss_30C_1v08 | VOUT, 1 GOhm | 9.482 GOhm | -0.366 pA | -19.3 pA | +17.6 to -64.7 pA | range bench |
| ss_30C_1v08 | VOUT_X10, 100 GOhm | 969.8 GOhm | +0.503 pA | +0.317 pA | +0.678 to -0.126 pA | range bench |
| ff_45C_1v32 | VOUT, 10 GOhm | 1.283 GOhm | -12.5 pA | -153 pA | +120 to -675 pA | linearity bench |
| ff_45C_1v32 | VOUT, 1 GOhm | 0.1283 GOhm | -140 pA | -1.54e+03 pA | +1.18e+03 to -6.76e+03 pA | range bench |
| ff_45C_1v32 | VOUT_X10, 100 GOhm | 12.91 GOhm | +1.35 pA | -12.6 pA | +14.5 to -64.5 pA | range bench |

<!-- end of ranges -->

### Ten-times output

x10_amp is a two-stage amplifier with a thin-oxide PMOS input pair, a
cascoded NMOS mirror and a class-A second stage, in a non-inverting gain of
ten about VG with range_divider as its feedback. Its inputs are VOUT and the
divider, never WE, so gate tunnelling does not reach the electrode. Its
input span is VG - 20 mV to VG + 80 mV, and beyond it VOUT_X10 clips at its
rail with no phase reversal. The ratio of VOUT_X10's slope to VOUT's is held
to 1% of ten by the range100_ratio row without a trim.

<!-- ten-times output: generated by doc/results_table.py; do not edit -->

x10_amp alone with range_divider and its 2 pF pin load, x10 and x10_span benches of the whole run of 2026-12-26 (transistors, schematic). The open-loop gain is the loop gain at 10 mHz over the divider's ratio, the slope is VOUT_X10's over VOUT's for outputs 20 to 200 mV above VG, and the phase margin is taken with VOUT 50 mV above VG. The input offset is one sample at the nominal process. The supply includes the bias reference that beta_bias sinks. Out of clipping is the time from VOUT's return into the span to VOUT_X10 within 1% of its 200 mV excursion.

| Corner | Open-loop gain | Slope, 20 to 200 mV | Phase margin | Input offset | Supply | Asleep | Top of span | Slew | Out of clipping |
|---|---|---|---|---|---|---|---|---|---|
| tt_37C_1v20 | 83.8 dB | 9.9609 | 69.7 deg | -0.031 mV | 1.27 uA | 0.086 nA | 1.097 V | 61 V/ms | 13 us |
| ss_30C_1v08 | 83.8 dB | 9.9693 | 74.8 deg | -0.064 mV | 0.76 uA | 0.010 nA | 1.062 V | 32 V/ms | 27 us |
| ff_45C_1v32 | 81.9 dB | 9.9457 | 63.5 deg | +0.031 mV | 2.16 uA | 0.614 nA | 1.096 V | 103 V/ms | 12 us |

<!-- end of ten-times output -->

### 1 GOhm range

RANGE 10 switches the wide string in beside the 10 GOhm string, which stays
connected and carries about a tenth of the current. The wide string has 280
units of nine times the unit's gate width, each in its own well, so each
unit sees the same voltage as in the 10 GOhm range and the linearity is the
string's own. Its wells have about three times the capacitance of the
narrow ones, and its R Cw is about a third of the narrow string's, so a
wake-up in this range is faster at tt and ff. Its own Cf (0.72 pF) and two
grading capacitors were chosen by the ladder computation for its own Cw and
confirmed on the extracted arrays at the slow corner (doc/array_sizing.rst,
Wide string). While it is out, T wide and the WIDE gate are open and both
its ends sit at VG, so its first well's leakage flows to VG through the
parking device; while it is in, that well leaks into WE, which the
range1_leakage row holds.

A change of range in ready restarts settle with READY low and no new
follow. The change to 1 GOhm settles like a wake-up of the wide string, and
the return to 10 GOhm like a wake-up of the 10 GOhm string, which is out of
reach at ss_30C_1v08 in the same way (doc/corners.rst, Range changes).

### Test mode

The largest test lead is 1 nF behind 1 kOhm on TEST_IN. The loop bench
measures the converter in test mode with 100 pF and with 1 nF, and the
test_phase_margin row holds the lower of the two at each corner. Test-mode
entry is judged with the 100 pF lead. The test-mode slope between -0.5 and
-2 pA through TEST_IN matches the normal-mode slope through the electrode
within the test_gain row at every corner.

## Verilog-A model

model/blenaro_tia.va models the converter for records too long for CI. Its
string is twelve sections with the unit law I0 (exp(V/Vt) - 1), each node
with its wells' junction charge, wiring and leakage, Cf and the three
grading capacitors; the wide string of the 1 GOhm range has nine sections
with its own unit law, wells, Cf and two grading capacitors, joined to WE
and VOUT while the WIDE input is high; the op-amp is a gain with one pole,
an offset and its swing. The model bench takes every parameter from block
simulations at the same corner in the same run and compares the model with
the whole converter on transistors at -5 pA (doc/model.rst).

<!-- model: generated by doc/results_table.py; do not edit -->

Model bench of the whole run of 2026-12-26: the model against the whole converter on transistors with the generator's schematic array, both at -5 pA and at zero input. The rows judge the agreement and the model's gain at tt_37C_1v20, the corner that the run simulates; doc/model.rst has the other corners.

| Corner | Agreement at -5 pA | Model gain | Transistor gain | Model offset | Transistor offset |
|---|---|---|---|---|---|
| tt_37C_1v20 | 0.00231% | 9.986 GOhm | 9.978 GOhm | 10.78 mV | 10.82 mV |

<!-- end of model -->

The model's records, too long for CI (its transfer curve from -0.1 to -50 pA
with its linearity at each corner, VOUT_X10 over its own window, VOUT in the
1 GOhm range with its gain and linearity, and the slow corner's wake-up to
its final value), are made by ``make model-records`` and kept in
doc/model.rst. The model's VOUT_X10 carries x10_amp's gain, offset and
swing from a block simulation at the corner.

## Sequencer

The sequencer is synthesised and laid out by the kit's stock OpenROAD flow
(``make flow``): 81 standard cells, 25 of them flip-flops, in a 140 um
square block with a 100 um core. The state is held in the output registers
with one more bit, a 7-bit LFSR times the bias, follow and settle phases,
and TIMER_DONE passes through its own two-stage synchroniser
(doc/logic.rst). The flow bench counts the router's violations and
the markers of the kit's KLayout DRC on its GDS, and takes the worst setup
and hold slack from OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners with 5% derates; the characteristics table gives the
figures. The supply bench runs the routed netlist on the kit's
standard-cell transistors, asleep with the clock running, so the
powered-down current includes the sequencer's own leakage and the settle
timer's: 33.3 nA in all against the 50 nA row (``signoff sim
signoff/blenaro.toml supply --corner tt_37C_1v20`` on 2026-12-26, extracted
array and routed sequencer), against 30.8 nA before the timer and its
handshake, and 44.9 nA with the 169-cell sequencer that drove THRU and
DIV.

## Rows not met

These rows stand in signoff/pending with their reasons and best figures. The
figures are on transistors with the extracted arrays, from the whole run of
2026-12-26 at the three corners and from ``make crossings`` at the crossings
(doc/corners.rst); the best figures are from the attempts that
doc/array_sizing.rst records.

| Row | Where | Figure | Limit | Best figure and reason |
|---|---|---|---|---|
| wakeup | ss_30C_1v08 | 281.1 ms | 100 ms | Out of reach. R Cw at the slow corner is 9.6 times typical and the grading capacitors only lower the multiplier; the best, 120.2 ms with every capacitor 1.059 times larger, missed the function row with 3.05% while READY rose at the fixed count, and was not run again with the settle timer (doc/array_sizing.rst, Slow-corner wake-up attempts). |
| range_change | ss_30C_1v08 | 309.2 ms | 100 ms | The return from 1 to 10 GOhm settles like the slow corner's wake-up, because the 10 GOhm string carries the whole current again and its R Cw there is 566 ms; the change to 1 GOhm takes 208.9 ms, because the 10 GOhm string, which stays in, gives up its charge at the same pace (doc/corners.rst, Range changes). |
| noise (stretch) | tt_37C_1v20 | 0.32 pA | 0.2 pA | The op-amp's flicker noise across the electrode capacitance (doc/failures.rst). |
| wakeup at the crossings | ss transistors at 1.32 V, at 45 C, and with passives best | 269.0 ms, 155.1 ms and 311.6 ms | 100 ms | The slow-corner wake-up above; READY waits for the settle timer and rises with the output within 0.45% at each (doc/corners.rst). |
| leakage at the crossings | ss crossings | not measured at 30 C; 22.5 fA at 45 C in the 10 GOhm range, no operating point in the 1 GOhm range | 50 fA | No operating point at the leakage bench's tolerances on the extracted array, or one that was not examined; judged at ff_45C_1v32, where the junctions leak most. |
| range100 rows at a crossing | ss transistors at 45 C | not measured | 1% and 2% | VOUT_X10's zero-input level lies beyond its rail there, and the range bench does not find its window from a clipped start (doc/corners.rst, Ranges at the crossings). |
| range1_wakeup at a crossing | ss with passives best | not measured | 100 ms | The 1 GOhm output ends its 300 ms record 1.01% from its DC level (doc/corners.rst). |

The decks run at abstol 1e-15 A rather than the 1e-17 A that the design
review asked for, because the kit's PSP model finds no operating point there
with the array in circuit; the leakage figure is checked against gmin and
abstol instead (doc/array_sizing.rst, Simulator tolerances).

## Main curves

Each plot is made by doc/plots.py (`make plots`) from the run named in its
title, and the layout by doc/layout_plot.py.

![Transfer curve and deviation from the best-fit line at the three corners](img/linearity.png)

![VOUT and VOUT_X10 over VOUT_X10's window at the three corners](img/outputs.png)

![Wake-up at -5 pA at the three corners](img/wakeup.png)

![Loop gain and phase in normal mode and in test mode](img/loop.png)

![Input-referred noise current density](img/noise.png)

![Feedback array layout](img/layout.png)

![Wide array layout](img/layout_wide.png)

## Sign-off summary

<!-- results table: generated by doc/results_table.py; do not edit -->

From the whole run `signoff run signoff/blenaro.toml` of 2026-12-26, verdict OPEN. Worst is the worst value over the corners (and mismatch samples) that the row names, at Where; 'on the schematic' is the sign-off's word for a run in which any cell is a schematic: in every converter row here both feedback arrays are their extracted layouts (wiring capacitance, each unit's fingers merged) and the op-amps, x10_amp, its divider, the bias and the switches are schematics; the model's two rows compare the model with the converter on the generator's schematic array. Rows that miss or were not measured stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Transimpedance at -5 pA after the wake-up sequence, whole circuit, typical corner | at least 9, at most 11 | 9.9946 | GOhm | tt_37C_1v20 | met on the schematic |
| Output error against its final value when READY rises, whole circuit with sequencer | at most 1 | 0.39004 | % | ss_30C_1v08 | met on the schematic |
| Deviation from the best-fit line, outputs 20 to 200 mV above the virtual ground | at most 2 | 1.5693 | % | ss_30C_1v08 | met on the schematic |
| Enable to within 1% of the final output at -5 pA | at most 100 | 281.12 | ms | ss_30C_1v08 | missed on the schematic |
| Phase margin of the converter loop with the electrode load | at least 45 | 63.555 | deg | ff_45C_1v32 | met on the schematic |
| Leakage into the input node, no signal, test path off | at most 50 | 23.292 | fA | ff_45C_1v32 | met on the schematic |
| Virtual-ground offset by mismatch, untrimmed, 3 sigma | at least -20, at most 20 | 3.545 | mV | tt_37C_1v20, 3sigma of 30 samples | met on the schematic |
| Test-mode slope between -0.5 and -2 pA against the normal-mode slope | at most 1 | 0.063511 | % | ss_30C_1v08 | met on the schematic |
| Supply current, active | at most 20 | 12.319 | uA | tt_37C_1v20 | met on the schematic |
| Supply current, powered down | at most 50 | 33.334 | nA | tt_37C_1v20 | met on the schematic |
| Input-referred noise from 0.1 Hz to 1 kHz, rms, from .noise | at most 0.2 | 0.32412 | pA | tt_37C_1v20 | missed on the schematic (stretch) |
| Phase margin of the op-amp as a follower through the output short during wake-up, electrode attached | at least 45 | 57.924 | deg | ss_30C_1v08 | met on the schematic |
| Phase margin of the readback buffer with its pin load | at least 45 | 58.847 | deg | ff_45C_1v32 | met on the schematic |
| Bias current within 2% of its final value after power-down release and after a supply ramp | at most 4 | 0.097823 | ms | ss_30C_1v08 | met on the schematic |
| Verilog-A model against the transistors, output at -5 pA | at most 3 | 0.0023061 | % | tt_37C_1v20 | met on the schematic |
| Sequencer bench and reset test in Icarus, failures and unknown outputs | at most 0 | 0 |  | tt_37C_1v20 | met |
| Sequencer through the stock OpenROAD flow, routing and DRC violations | at most 0 | 0 |  | tt_37C_1v20 | met |
| Worst setup slack over the slow and fast corners with a 5% derate | at least 0 | 8.5633 | ns | tt_37C_1v20 | met |
| Worst hold slack over the slow and fast corners with a 5% derate | at least 0 | 0.1301 | ns | tt_37C_1v20 | met |
| Phase margin of the converter in test mode, the lower of a 100 pF and a 1 nF lead behind 1 kOhm on TEST_IN | at least 45 | 69.931 | deg | ff_45C_1v32 | met on the schematic |
| Output error against the settled test-mode output when READY rises again after TEST is raised in ready, 100 pF lead on TEST_IN | at most 1 | 0.38176 | % | ss_30C_1v08 | met on the schematic |
| Output error against its final value when READY rises, slow transistors at 45 C and both ends of the supply | at most 1 | 0.50961 | % | ss_30C_1v08 temp=45 vdd=1.32 | met on the schematic |
| Largest output error against its final value from READY's rise to the end of the wake-up record (300 ms after EN, or 30 ms past a later READY) | at most 1 | 0.39898 | % | ss_30C_1v08 | met on the schematic |
| Test-mode entry as in test_entry, on each of the offset row's 30 mismatch samples, which include its largest offset | at most 1 | 0.051227 | % | tt_37C_1v20 sample 21 | met on the schematic |
| Transimpedance between 0 and -1 pA on VOUT_X10, the 100 GOhm range | at least 90, at most 110 | 99.791 | GOhm | tt_37C_1v20 range=100 | met on the schematic |
| Slope of VOUT_X10 over that of VOUT against 10, at the two currents that put VOUT_X10 20 and 200 mV above VG | at most 1 | 0.54311 | % | ff_45C_1v32 range=100 | met on the schematic |
| Deviation from the best-fit line of VOUT_X10, outputs 20 to 200 mV above VG | at most 2 | 0.56867 | % | ss_30C_1v08 range=100 | met on the schematic |
| Phase margin of x10_amp at its gain of ten with range_divider and the 2 pF VOUT_X10 pin load | at least 45 | 63.494 | deg | ff_45C_1v32 | met on the schematic |
| Input offset of x10_amp by mismatch, 3 sigma, so that it adds under 20 mV on VOUT_X10 | at least -2, at most 2 | 1.8204 | mV | tt_37C_1v20, 3sigma of 30 samples | met on the schematic |
| VOUT_X10 within 1% of its 200 mV excursion after VOUT returns into the span from beyond either end | at most 100 | 27.161 | us | ss_30C_1v08 | met on the schematic |
| Supply current of x10_amp asleep, its share of the powered-down budget | at most 0.3 | 0.0857 | nA | tt_37C_1v20 | met on the schematic |
| Test-mode slope of VOUT_X10 against its normal-mode slope, at the two currents that span its output window | at most 1 | 0.088342 | % | ss_30C_1v08 range=100 | met on the schematic |
| Transimpedance between -10 and -100 pA on VOUT, the 1 GOhm range | at least 0.9, at most 1.1 | 0.99463 | GOhm | tt_37C_1v20 high=-1e-10 low=-1e-11 range=1 | met on the schematic |
| Deviation from the best-fit line of VOUT in the 1 GOhm range, outputs 20 to 200 mV above VG | at most 2 | 1.6557 | % | ss_30C_1v08 range=1 | met on the schematic |
| Test-mode slope against the normal-mode slope in the 1 GOhm range, at the two currents that span its output window | at most 1 | 0.035304 | % | ss_30C_1v08 range=1 | met on the schematic |
| Phase margin of the converter with the electrode in the 1 GOhm range | at least 45 | 92.83 | deg | ss_30C_1v08 range=1 | met on the schematic |
| Phase margin of the converter in test mode in the 1 GOhm range, the lower of a 100 pF and a 1 nF lead behind 1 kOhm on TEST_IN | at least 45 | 72.603 | deg | ff_45C_1v32 range=1 | met on the schematic |
| Phase margin of the follow phase in the 1 GOhm range, the lower of normal and test mode | at least 45 | 57.85 | deg | ss_30C_1v08 range=1 | met on the schematic |
| Enable in the 1 GOhm range to within 1% of the final output at -50 pA | at most 100 | 65.781 | ms | ss_30C_1v08 range=1 | met on the schematic |
| Leakage into WE in the 1 GOhm range with no signal, the wide string's first well included | at most 200 | 138.06 | fA | ff_45C_1v32 range=1 | met on the schematic |
| Settle timer's time over the 10 GOhm string's R Cw (280 reference units, the generator's Cw of 5.82 pF), slow transistors at both ends of temperature and supply | at least 0.8 | 0.92355 |  | ss_30C_1v08 temp=45 vdd=1.32 | met on the schematic |
| Settle timer's time over R Cw by mismatch, sigma over mean of 30 samples | at most 0.06 | 0.031286 |  | tt_37C_1v20, sigma/mean of 30 samples | met on the schematic |
| Supply current of the settle timer asleep, its share of the powered-down budget | at most 0.3 | 0.069021 | nA | tt_37C_1v20 | met on the schematic |
| VOUT within 1% of its settled value after RANGE goes 00 to 10 and back in ready, from the request, at a current inside both ranges' windows | at most 100 | 309.25 | ms | ss_30C_1v08 | missed on the schematic |
| Transimpedance of the Verilog-A model at -5 pA, its parameters from the block simulations of the same run | at least 9, at most 11 | 9.9857 | GOhm | tt_37C_1v20 | met on the schematic |

<!-- end of results table -->
