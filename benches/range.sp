range: DC sweeps over a range's output window, in normal and in test mode

.include controls.inc
.include converter.inc

* range: 1 and 10 read VOUT, 100 reads VOUT_X10

* bench currents from G sources of 1 pA per volt of their control sources:
* ngspice's DC sweep runs on past its end by up to 2.2e-13 in the swept unit,
* which in amperes would be 0.2 pA, so the sweeps are in picoamperes
vin in_pa 0 dc 0
gin 0 we in_pa 0 1p

* the bench's test current behind its lead
vtest_pa test_pa 0 dc 0
gtest 0 test_lead test_pa 0 1p
rtest_lead test_lead test_in 1k
ctest_lead test_lead vss 100p

* the range as a node for the control block
vrange range_node 0 {range}
rrange range_node 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the first point of each sweep is a cold operating point, which at
* ss_30C_1v08 needs more than the default 100 iterations; reset restores the
* deck's options, so the limit is set again after each
option itl1=1000

* probe toward the window from the zero-input output: 10 pA over the range
* in GOhm, in picoamperes as every current of the control block below;
* moves the output 13 to 96 mV at the three corners, and the 100 GOhm
* output's zero-input level lies above the window at ss_30C_1v08
op
let range_value = v(range_node)
set range_value = $&range_value
let zero = v(vout) - v(vg)
if $range_value > 50
  let zero = v(vout_x10) - v(vg)
end
set above = $&zero
let probe = 10/$range_value
if zero > 0.110
  let probe = -probe
end
set probe = $&probe
let drive = -probe
alter vin dc = $&drive
op
let moved = v(vout) - v(vg)
if $range_value > 50
  let moved = v(vout_x10) - v(vg)
end
let gain = (moved - $above)/$probe
let first = ($above - 0.010)/gain
let last = ($above - 0.240)/gain
let step = (last - first)/40
set first = $&first
set last = $&last
set step = $&step

* normal mode
dc vin $first $last $step
set normal_run = $curplot

* test mode with the bench current through TEST_IN, from a circuit parsed
* afresh, because from the last point of the sweep before it the solver
* found no operating point at ss_30C_1v08
alterparam test_on=1
reset
option itl1=1000
dc vtest_pa $first $last $step

* node vectors first: a vector named vout is the node's own vector
let i_in = ($first + $step*vector(length(v(vout))))*1e-12
let test = v(vout) - v(vss)
let test_x10 = v(vout_x10) - v(vss)
let we_test = v(we) - v(vss)
let vg = v(vg) - v(vss)
let vout = {$normal_run}.v(vout) - {$normal_run}.v(vss)
let vout_x10 = {$normal_run}.v(vout_x10) - {$normal_run}.v(vss)
let we = {$normal_run}.v(we) - {$normal_run}.v(vss)
wrdata range.dat i_in vout vout_x10 we test test_x10 we_test vg
.endc
.end
