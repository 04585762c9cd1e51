supply: supply current asleep, awake and in test mode

.include converter.inc
.param edge=10n

* The synthesised sequencer, the kit's standard cells on transistors (make
* flow builds it from the routed netlist), on the measured supply. It is
* kept asleep: reset released at 0.25 ms, EN, TEST and RANGE low, and the
* 1 kHz clock running, every input through 2 kOhm from its source. Its sleep
* outputs equal the controls below in the powered-down window but drive
* nothing: the core's controls come from the sources, so the awake phases
* start within the 10 ms record, and the sequencer's current stays in them.
* Its timer input is the core's own timer output.
.include ../build/flow/sequencer.spice
xseq seq_clk seq_rst_n seq_en seq_test seq_range1 seq_range0 timer_done seq_bias_en seq_amp_en
+ seq_hold seq_short seq_test_en seq_wide seq_ready seq_timer_run vdd vss sequencer
* clock edges at 0.4 ms and each 0.5 ms after: the powered-down window from
* 1 to 2 ms holds one whole period. The clock comes from a CMOS driver with
* 100 ps edges; with 10 ns or 1 us edges ngspice stopped on a timestep too
* small as the clock crossed the input buffer's threshold (doc/failures.rst,
* Sequencer on transistors with a slow clock edge)
.param clk_edge=100p
vclk clk_src vss pulse(0 {vdd} 0.4m {clk_edge} {clk_edge} {0.5m-clk_edge} 1m)
rclk clk_src seq_clk 2k
* reset rises with the clock's 100 ps edge: with 10 ns ngspice stopped on a
* timestep too small as it crossed the reset buffer's threshold, as the clock
* did
vrst rst_src vss pwl(0 0 0.25m 0 {0.25m+clk_edge} {vdd})
rrst rst_src seq_rst_n 2k
ven en_src vss 0
ren en_src seq_en 2k
vseqtest seqtest_src vss 0
rseqtest seqtest_src seq_test 2k
vrange range_src vss 0
rrange1 range_src seq_range1 2k
rrange0 range_src seq_range0 2k

* sleep to 2 ms, awake to 6 ms, test mode to 10 ms
vbias bias_src vss pwl(0 0 2m 0 {2m+edge} {vdd})
rbias bias_src bias_en 2k
vamp amp_src vss pwl(0 0 2.5m 0 {2.5m+edge} {vdd})
ramp amp_src amp_en 2k
vhold hold_src vss pwl(0 {vdd} 2.5m {vdd} {2.5m+edge} 0)
rhold hold_src hold 2k
vshort short_src vss pwl(0 {vdd} 3m {vdd} {3m+edge} 0)
rshort short_src short 2k
vtimer timer_src vss pwl(0 0 3m 0 {3m+edge} {vdd})
rtimer timer_src timer_run 2k
vtest test_src vss pwl(0 0 6m 0 {6m+edge} {vdd})
rtest test_src test_en 2k

* the 10 GOhm range throughout
vwide wide_src vss 0
rwide wide_src wide 2k

.control
set num_threads=1
tran 10u 10m
meas tran sleep_current avg i(vdd) from=1m to=2m
meas tran normal_current avg i(vdd) from=5m to=6m
meas tran test_current avg i(vdd) from=9m to=10m
let powerdown_na = -sleep_current*1e9
let normal_ua = -normal_current*1e6
let test_ua = -test_current*1e6
let active_ua = normal_ua
if test_ua > normal_ua
  let active_ua = test_ua
end
echo powerdown_na = $&powerdown_na
echo normal_ua = $&normal_ua
echo test_ua = $&test_ua
echo active_ua = $&active_ua
.endc
.end
