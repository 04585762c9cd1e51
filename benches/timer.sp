timer: settle timer against the string's r cw, its reset, and its supply current

* supply and virtual ground through their source impedance; the timer has its
* own supply pin through a zero-volt source, so that its current is read alone
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vtimer_supply vdd vdd_timer 0
vvg vg_source 0 {vg}
rvg vg_source vg 1k
cvg vg 0 100p

* bias enable from logic outputs (2 kOhm), on at 2 ms
.param edge=10u
vbias_p bias_p_src 0 pwl(0 0 2m 0 {2m+edge} {vdd})
rbias_p bias_p_src bias_p 2k
vbias_n bias_n_src 0 pwl(0 {vdd} 2m {vdd} {2m+edge} 0)
rbias_n bias_n_src bias_n 2k

* run from 5 ms; the control block moves its later edges behind done
.param run_start=5m
vrun_p run_p_src 0 pwl(0 0 {run_start} 0 {run_start+edge} {vdd})
rrun_p run_p_src run_p 2k
vrun_n run_n_src 0 pwl(0 {vdd} {run_start} {vdd} {run_start+edge} 0)
rrun_n run_n_src run_n 2k

* constants for the control block
.param run_limit=3
vhalf half 0 {vdd/2}
rhalf half 0 1
vlimit limit 0 {run_limit}
rlimit limit 0 1
vedge edge_node 0 {edge}
redge edge_node 0 1
vstart start_node 0 {run_start}
rstart start_node 0 1

xbias vdd 0 bias_p bias_n ibias_tia ibias_buffer ibias_x10 ibias beta_bias
xtimer vdd_timer 0 vg run_p run_n bias_p bias_n ibias done settle_timer
cdone done 0 5f

* the array's unit at this corner, for the string's resistance
.include ../cells/reference_unit.spice
vref ref_far 0 0
xref 0 ref_far reference_unit

* reltol 1e-4: at 1e-3 a few mismatch samples stopped on a too small
* timestep where the bias starts
.options gmin=1e-15 abstol=1e-15 method=gear reltol=1e-4
.control
set num_threads=1

* string resistance from the points at -0.1 and +0.1 mV; the unit's
* subpicoampere currents need tighter tolerances than the transient
option abstol=1e-18 reltol=1e-5
dc vref -0.1m 0.1m 0.1m
option abstol=1e-15 reltol=1e-4
let unit_ohm = 0.2m/abs(i(vref)[2] - i(vref)[0])
let string_gohm = 280*unit_ohm/1e9
echo string_gohm = $&string_gohm
set string_gohm = $&string_gohm

* constants as variables, since vectors stay in the plot that made them
let level = 2*@vhalf[dc]
let half = @vhalf[dc]
let high = 0.9*level
let limit = @vlimit[dc]
let edge = @vedge[dc]
let first_start = @vstart[dc]
let first_rise_end = first_start + edge
set level = $&level
set half = $&half
set high = $&high
set limit = $&limit
set edge = $&edge
set first_start = $&first_start
set first_rise_end = $&first_rise_end

* first pass: the first run alone, up to done's rise
save run_p done vg xtimer.timer vtimer_supply#branch
stop when v(done) > $half
tran 10u $limit 0 100u
let first_done = time[length(time) - 1]
if first_done > $limit - 1m
  echo done did not rise within $limit s
  quit
end

* second pass from the start, with run_p falling 1 ms after done and rising
* again after a 1 ms reset; a pwl altered during a transient gets no
* breakpoints, so its edges would be stepped over
let first_fall = first_done + 1m
let first_fall_end = first_fall + $edge
let second_start = first_fall + 1m
let second_rise_end = second_start + $edge
set timing = ( 0 0 $first_start 0 $first_rise_end $level $&first_fall $level $&first_fall_end 0 $&second_start 0 $&second_rise_end $level )
set timing_n = ( 0 $level $first_start $level $first_rise_end 0 $&first_fall 0 $&first_fall_end $level $&second_start $level $&second_rise_end 0 )
set first_done = $&first_done
set first_fall = $&first_fall
set second_start = $&second_start
alter @vrun_p[pwl] = [ $timing ]
alter @vrun_n[pwl] = [ $timing_n ]

* a level stop fires again on resume unless it is deleted
delete all
stop when time > $second_start
tran 10u $limit 0 100u
delete all
stop when v(done) > $half
resume

* both runs, and the reset from run_p's first tenth of its fall to done's fall
meas tran run_rise when v(run_p) = $half rise=1
meas tran done_rise when v(done) = $half rise=1
meas tran run_fall when v(run_p) = $high fall=1
meas tran done_fall when v(done) = $half fall=1
meas tran run_rise2 when v(run_p) = $half rise=2
meas tran done_rise2 when v(done) = $half rise=2
let timer_ms = (done_rise - run_rise)*1e3
let timer2_ms = (done_rise2 - run_rise2)*1e3
let timer_ratio = timer_ms/1e3/($string_gohm*1e9*5.82p)
let repeat_pct = 100*abs(timer2_ms/timer_ms - 1)
let reset_us = (done_fall - run_fall)*1e6
echo timer_ms = $&timer_ms
echo timer_ratio = $&timer_ratio
echo timer2_ms = $&timer2_ms
echo repeat_pct = $&repeat_pct
echo reset_us = $&reset_us

* the comparator's trip against vg
meas tran trip_level find v(xtimer.timer) when v(done) = $half rise=1
meas tran trip_vg find v(vg) when v(done) = $half rise=1
let trip_offset_mv = (trip_level - trip_vg)*1e3
echo trip_offset_mv = $&trip_offset_mv

* supply current asleep, with the bias idle, and with done high
meas tran sleep_current avg i(vtimer_supply) from=1.5m to=2m
meas tran idle_current avg i(vtimer_supply) from=4m to=5m
let active_from = $first_done + 0.5m
set active_from = $&active_from
meas tran active_current avg i(vtimer_supply) from=$active_from to=$first_fall
let sleep_na = sleep_current*1e9
let idle_ua = idle_current*1e6
let active_ua = active_current*1e6
echo sleep_na = $&sleep_na
echo idle_ua = $&idle_ua
echo active_ua = $&active_ua

* done's highest level asleep and while reset with the bias on
meas tran sleep_done max v(done) from=0 to=2m
meas tran idle_done max v(done) from=3m to=5m
let sleep_done_mv = sleep_done*1e3
let idle_done_mv = idle_done*1e3
echo sleep_done_mv = $&sleep_done_mv
echo idle_done_mv = $&idle_done_mv

* the comparator's kick on the virtual ground over the record
let vg_error = abs(v(vg) - v(vg)[0])
let vg_kick_uv = vecmax(vg_error)*1e6
echo vg_kick_uv = $&vg_kick_uv
.endc
.end
