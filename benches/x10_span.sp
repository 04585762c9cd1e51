x10_span: x10_amp over its input span, out of clipping, and asleep

* supply and virtual ground through their source impedance; x10_amp has its
* own supply pin through a zero-volt source, so that its current is read alone
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vx10_supply vdd vdd_x10 0
vvg vg_source 0 {vg}
rvg vg_source vg 1k
cvg vg 0 100p
rvg_ret vg_source vg_ret 1k
cvg_ret vg_ret 0 100p

* enable and its inverse from logic outputs (2 kOhm); asleep from 8 ms
.param edge=10n
ven en_src 0 pwl(0 {vdd} 8m {vdd} {8m+edge} 0)
ren en_src en 2k
ven_n en_n_src 0 pwl(0 0 8m 0 {8m+edge} {vdd})
ren_n en_n_src en_n 2k

* vout above vg, with 1 us edges: 20 to 50 mV and back, then beyond the span
* upwards (150 mV) and downwards (-100 mV), each time back to 20 mV, then at
* vg for the sleep, as the core parks it
vin vout vg pwl(0 0.02 1m 0.02 1.001m 0.05 2m 0.05 2.001m 0.02
+ 3m 0.02 3.001m 0.15 4m 0.15 4.001m 0.02 5m 0.02 5.001m -0.1 6m -0.1 6.001m 0.02
+ 7.5m 0.02 7.501m 0)

* the amplifier as in the core
xbias vdd 0 en en_n ibias_tia ibias_buffer ibias ibias_timer beta_bias
xx10 vout x10_feedback vout_x10 vdd_x10 0 vg ibias en en_n x10_amp
xdivider vout_x10 x10_feedback vg_ret 0 range_divider
cwire_x10 vout_x10 0 20f
cwire_x10_feedback x10_feedback 0 5f
cload vout_x10 0 2p

.control
set num_threads=1

* awake current at 20 mV
op
let supply_ua = i(vx10_supply)*1e6
echo supply_ua = $&supply_ua
let top = v(vdd) - v(vg)
set top = $&top

* span, and no phase reversal with vout anywhere between the rails
dc vin -0.3 $top 1m
let in_above = v(vout) - v(vg)
let out_above = v(vout_x10) - v(vg)
meas dc out_low find out_above when in_above = -0.02
meas dc out_high find out_above when in_above = 0.08
let span_low_error_pct = 100*(out_low/(-0.2) - 1)
let span_top_v = out_high + v(vg)[0]
echo span_low_error_pct = $&span_low_error_pct
echo span_top_v = $&span_top_v
let out_step = out_above[1,length(out_above) - 1] - out_above[0,length(out_above) - 2]
let reversal_mv = -1000*vecmin(out_step)
echo reversal_mv = $&reversal_mv

tran 1u 10m
let out_above = v(vout_x10) - v(vg)

* slew, 20 to 80% of the 0.3 V step each way
meas tran rise_start when out_above = 0.26 rise=1 from=1m
meas tran rise_end when out_above = 0.44 rise=1 from=1m
meas tran fall_start when out_above = 0.44 fall=1 from=2m
meas tran fall_end when out_above = 0.26 fall=1 from=2m
let slew_rise_v_per_ms = 0.18/(rise_end - rise_start)/1000
let slew_fall_v_per_ms = 0.18/(fall_end - fall_start)/1000
echo slew_rise_v_per_ms = $&slew_rise_v_per_ms
echo slew_fall_v_per_ms = $&slew_fall_v_per_ms

* out of clipping: from vout's return to the last time the output is more
* than 1% of its 200 mV excursion from its settled value
meas tran settled_high avg out_above from=4.8m to=5m
meas tran settled_low avg out_above from=7.3m to=7.5m
let error_high = abs(out_above - settled_high)
let error_low = abs(out_above - settled_low)
meas tran leave_high when error_high = 2m fall=last from=4.001m to=5m
meas tran leave_low when error_low = 2m fall=last from=6.001m to=7.5m
let recovery_high_us = (leave_high - 4.001m)*1e6
let recovery_low_us = (leave_low - 6.001m)*1e6
let recovery_us = recovery_high_us
if recovery_low_us > recovery_high_us
  let recovery_us = recovery_low_us
end
echo recovery_high_us = $&recovery_high_us
echo recovery_low_us = $&recovery_low_us
echo recovery_us = $&recovery_us

* asleep: current and the output's park
meas tran sleep_current avg i(vx10_supply) from=9.5m to=10m
meas tran sleep_park avg out_above from=9.5m to=10m
let sleep_na = sleep_current*1e9
let sleep_park_mv = sleep_park*1000
echo sleep_na = $&sleep_na
echo sleep_park_mv = $&sleep_park_mv
.endc
.end
