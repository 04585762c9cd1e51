x10: loop gain of x10_amp at its gain of ten, with range_divider and the VOUT_X10 pin load

* supply and virtual ground through their source impedance
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vvg vg_source 0 {vg}
rvg vg_source vg 1k
cvg vg 0 100p
rvg_ret vg_source vg_ret 1k
cvg_ret vg_ret 0 100p

* vout held above vg, by default 50 mV, the middle of the input span
.param vout_above=0.05
vin vout vg dc {vout_above}

* the amplifier as in the core, break after its output
von on 0 {vdd}
voff off 0 0
xbias vdd 0 on off ibias_tia ibias_buffer ibias ibias_timer beta_bias
xx10 vout x10_feedback x10_amp_out vdd 0 vg ibias on off x10_amp
xdivider vout_x10 x10_feedback vg_ret 0 range_divider
cwire_x10 vout_x10 0 20f
cwire_x10_feedback x10_feedback 0 5f

* VOUT_X10 pin load
cload vout_x10 0 2p

* double injection at the break
vinject vout_x10 x10_amp_out dc 0 ac 0
iinject 0 vout_x10 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_above = v(vout_x10) - v(vg)
let in_above = v(vout) - v(vg)
let closed_gain = out_above/in_above
echo closed_gain = $&closed_gain

* loop gain
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 20 10m 1g
set voltage_run = $curplot
let tv = -v(x10_amp_out)/v(vout_x10)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 10m 1g
set current_run = $curplot
let ti = i(vinject)/(1 - i(vinject))
let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata x10.dat loop_re loop_im

* slope over outputs 20 to 200 mV above vg, as the ratio row reads it; each
* op opens a plot of its own, so the first point is carried in variables
alter vin dc = 0.002
op
let out_above = v(vout_x10) - v(vg)
let tap_above = v(x10_feedback) - v(vg)
set out_low = $&out_above
set tap_low = $&tap_above
alter vin dc = 0.02
op
let out_high = v(vout_x10) - v(vg)
let tap_high = v(x10_feedback) - v(vg)
let slope_gain = (out_high - $out_low)/0.018
echo slope_gain = $&slope_gain

* open-loop gain, the loop gain at 10 mHz over the divider's ratio
let feedback_ratio = (tap_high - $tap_low)/(out_high - $out_low)
let open_loop_gain = mag({$current_run}.loop[0])/feedback_ratio
let open_loop_gain_db = 20*log10(open_loop_gain)
echo open_loop_gain_db = $&open_loop_gain_db

* offset referred to the input, vout at vg
alter vin dc = 0
op
let offset_mv = 1000*(v(vout_x10) - v(vg))/10
echo offset_mv = $&offset_mv
.endc
.end
