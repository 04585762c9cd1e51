testentry: test mode requested in ready, output error when READY rises again

.include converter.inc
iin 0 we dc -5p

* test lead with the bench current source at zero
itest 0 test_lead dc 0
rtest_lead test_lead test_in 1k
ctest_lead test_lead vss 100p

* READY first rises near 98 ms, and the second READY comes about 92 cycles
* after TEST
.param entry_stop=200m
ventry_stop entry_stop_node 0 {entry_stop}
rentry_stop entry_stop_node 0 1

.include sequencer.inc
.param test_at=100m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell ln -sf $ROOT/build/cosim/sequencer.vvp sequencer.vvp

* transient first, because d_cosim runs its sequencer once a session
save vout ready test vss
let entry_stop = @ventry_stop[dc]
tran 100u $&entry_stop 0 100u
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
