wakeup: whole converter with the sequencer, enable to settled output

.include converter.inc

* -5 pA, and -50 pA in the 1 GOhm range
.param input={range < 5 ? -50p : -5p}
iin 0 we dc {input}

* record: at least wake_stop, three times the 100 ms limit, so that an output
* that enters the 1% band near READY and leaves it again on an overshoot is
* seen, and 30 ms past READY where READY comes later (the settle timer holds
* it to about 0.5 s at ss_30C_1v08); the transient pauses where READY rises
* and resumes to the record's end, or ends at wake_limit if READY never
* rises; a longer wake_stop (make wakeup-long) follows the slow corner to its
* settled output
.param wake_stop=300m wake_limit={max(wake_stop, 1.2)}
vwake_stop wake_stop_node 0 {wake_stop}
rwake_stop wake_stop_node 0 1
vwake_limit wake_limit_node 0 {wake_limit}
rwake_limit wake_limit_node 0 1

* the 1 GOhm range's record ends at wake_stop, READY or not: its row judges
* the settling alone, and at ss_30C_1v08 its transient stands 0.85 to 0.94%
* off the DC level from 0.2 s on, so a record run on to READY (0.56 s there)
* would judge that floor rather than the wake-up
.param ready_wait={range < 5 ? 0 : 1}
vready_wait ready_wait_node 0 {ready_wait}
rready_wait ready_wait_node 0 1

.include sequencer.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell ln -sf $ROOT/build/cosim/sequencer.vvp sequencer.vvp

* the transient comes first: d_cosim runs its sequencer once a session
save vout ready vss
let wake_stop = @vwake_stop[dc]
let wake_limit = @vwake_limit[dc]
let ready_level = @vready_level[dc]
let ready_wait = @vready_wait[dc]
set ready_wait = $&ready_wait
if ready_wait > 0.5
  stop when v(ready) > $&ready_level
  tran 100u $&wake_limit 0 100u
  let record_end = time[length(time) - 1] + 30m
  if record_end < wake_stop
    let record_end = wake_stop
  end
  delete all
  stop when time > $&record_end
  resume
else
  tran 100u $&wake_stop 0 100u
end
let vout = v(vout) - v(vss)
let ready = v(ready) - v(vss)
wrdata wakeup.dat vout ready

* settled loop at zero and at the input current, on the same netlist without
* the sequencer and with its outputs held at the ready state; the level at
* the input current is reached by a DC sweep from zero, because a cold
* operating point at -50 pA in the 1 GOhm range was not found at ss_30C_1v08
* on the extracted arrays, and the sweep's end lies half a step past the
* current, so that its twentieth point is the current
shell sh $ROOT/benches/settled_deck.sh run.sp settled.cir
source settled.cir
option itl1=1000
let input = @iin[dc]
set input = $&input
alter iin dc = 0
op
let level = v(vout) - v(vss)
let ground = v(vg) - v(vss)
set zero = $&level
set ground = $&ground
let input_offset_mv = 1000*(v(we) - v(vg))
let output_offset_mv = 1000*(v(vout) - v(vg))
echo input_offset_mv = $&input_offset_mv
echo output_offset_mv = $&output_offset_mv
let step = $input/20
let stop = $input + step/2
dc iin 0 $&stop $&step
let swept = v(vout) - v(vss)
let level = swept[20]
set final = $&level
echo final zero vg enable current ready > wakeup_levels.dat
echo $final $zero $ground 1e-3 $input $ready_wait >> wakeup_levels.dat
.endc
.end
