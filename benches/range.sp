range: DC sweeps of a range over its output window, against the 10 GOhm range and in test mode

.include controls.inc
.include converter.inc
iin 0 we dc 0

* bench current source behind its lead
itest 0 test_lead dc 0
rtest_lead test_lead test_in 1k
ctest_lead test_lead vss 100p

* the range as a node for the control block
vrange range_node 0 {range}
rrange range_node 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* probe toward the window from the zero-input output: 10 pA over the range
* moves the output 13 to 96 mV at the three corners, and the 100 GOhm
* range's zero-input output lies above the window at ss_30C_1v08
op
let supply = v(vdd_source) - v(vss)
set supply = $&supply
let zero = v(vout)
let above = v(vout) - v(vg)
set zero = $&zero
set above = $&above
let probe = 10p/v(range_node)
if above > 0.110
  let probe = -probe
end
set probe = $&probe
let drive = -probe
alter iin dc = $&drive
op
let gain = (v(vout) - $zero)/$probe
let first = ($above - 0.010)/gain
let last = ($above - 0.240)/gain
let step = (last - first)/40
set first = $&first
set last = $&last
set step = $&step

* the range
let thru_level = @vthru[dc]
let div_level = @vdiv[dc]
set thru_level = $&thru_level
set div_level = $&div_level
dc iin $first $last $step
set range_run = $curplot

* the 10 GOhm range at the same currents
alter vthru dc = $supply
alter vdiv dc = 0
dc iin $first $last $step
set reference_run = $curplot

* test mode in the range, the bench current through TEST_IN
alter vthru dc = $thru_level
alter vdiv dc = $div_level
alter iin dc = 0
alter vtest dc = $supply
dc itest $first $last $step

* node vectors first: a vector named vout is the node's own vector
let i_in = $first + $step*vector(length(v(vout)))
let test = v(vout) - v(vss)
let we_test = v(we) - v(vss)
let vg = v(vg) - v(vss)
let vout = {$range_run}.v(vout) - {$range_run}.v(vss)
let we = {$range_run}.v(we) - {$range_run}.v(vss)
let vout_10 = {$reference_run}.v(vout) - {$reference_run}.v(vss)
let we_10 = {$reference_run}.v(we) - {$reference_run}.v(vss)
wrdata range.dat i_in vout we vout_10 we_10 test we_test vg
.endc
.end
