testentry: test mode requested in ready, output error when READY rises again

.include converter.inc
iin 0 we dc -5p

* test lead with the bench current source at zero
itest 0 test_lead dc 0
rtest_lead test_lead test_in 1k
ctest_lead test_lead vss 100p

* TEST rises 3.5 ms after READY first rises, and the record ends 20 ms after
* READY rises again. READY comes at the later of the settle count (96.5 ms
* after EN) and the settle timer, which follows the string's R Cw (about
* 0.6 s at ss_30C_1v08), so the transient pauses on each READY edge and the
* request is set there; entry_limit ends a record whose READY never comes
.param entry_limit=2.5
ventry_limit entry_limit_node 0 {entry_limit}
rentry_limit entry_limit_node 0 1

.include sequencer.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell ln -sf $ROOT/build/cosim/sequencer.vvp sequencer.vvp

* transient first, because d_cosim runs its sequencer once a session
save vout ready test vss
let entry_limit = @ventry_limit[dc]
let ready_level = @vready_level[dc]
let supply = @vdd[dc]
stop when v(ready) > $&ready_level
tran 100u $&entry_limit 0 100u

* test request after the first READY; a level stop fires again on resume
* unless deleted
let test_start = time[length(time) - 1] + 3.5m
let test_end = test_start + 10u
let ready_gone = test_start + 10m
delete all
alter @vtestreq[pwl] = [ 0 0 $&test_start 0 $&test_end $&supply ]
stop when time > $&ready_gone
resume
delete all
stop when v(ready) > $&ready_level
resume
let record_end = time[length(time) - 1] + 20m
delete all
stop when time > $&record_end
resume
let vout = v(vout) - v(vss)
let ready = v(ready) - v(vss)
let test = v(test) - v(vss)
wrdata testentry.dat vout ready test

* settled loop at -5 pA in test mode, on the netlist without the sequencer
shell sh $ROOT/benches/settled_deck.sh run.sp settled.cir
source settled.cir
op
let supply = v(vdd_source) - v(vss)
let offset = 1000*(v(we) - v(vg))
set normal_offset = $&offset
alter vready_test dc = $&supply
op
let level = v(vout) - v(vss)
let ground = v(vg) - v(vss)
let offset = 1000*(v(we) - v(vg))
set test_offset = $&offset
set final = $&level
set ground = $&ground
echo final vg > testentry_levels.dat
echo $final $ground >> testentry_levels.dat

* the offsets tie a mismatch sample to the same draw in the offset bench
echo normal_offset_mv = $normal_offset
echo test_offset_mv = $test_offset
.endc
.end
