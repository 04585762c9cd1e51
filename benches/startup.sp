startup: beta-multiplier bias current after a supply ramp and after power-down release

* supply through 1 Ohm; the first run ramps it from zero, 100 us from 1 ms
vsupply supply_source 0 pwl(0 0 1m 0 1.1m {vdd})
rsupply supply_source vdd 1

* virtual ground through its source impedance
vvg vg_source 0 {vg}
rvg vg_source vg 1k
cvg vg 0 100p

* enable from a logic output (2 kOhm) and its inverse; in the first run it
* follows the supply, in the second it rises at 1 ms with a 10 ns edge
ven en_src 0 pwl(0 0 1m 0 1.1m {vdd})
ren en_src en 2k
cen en 0 5f
ben_n en_n_src 0 v = v(vdd) - v(en)
ren_n en_n_src en_n 2k
cen_n en_n 0 5f

* bias with its three loads: both op-amps as followers and x10_amp at its gain
* of ten, each on its pin load
xbias vdd 0 en en_n ibias1_pin ibias2 ibias3 ibias4 beta_bias
vmeas ibias1_pin ibias1 0
xamp vg out1 out1 vdd 0 ibias1 en en_n en en_n miller_opamp
xbuffer vg out2 out2 vdd 0 ibias2 en en_n en en_n miller_opamp
cout1 out1 0 2p
cout2 out2 0 2p
xx10 vg x10_feedback out3 vdd 0 vg ibias3 en en_n x10_amp
xdivider out3 x10_feedback vg 0 range_divider
cout3 out3 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2u 8m
let supply = v(supply_source)[length(v(supply_source)) - 1]
set supply = $&supply
* both runs on one 2 us grid, so that they share a time column
linearize i(vmeas)
let ibias_ramp = i(vmeas)
set ramp_run = $curplot
* power-down release on a steady supply
alter @vsupply[pwl] = [ 0 $supply 8m $supply ]
alter @ven[pwl] = [ 0 0 1m 0 1.00001m $supply ]
tran 2u 8m
linearize i(vmeas)
let ibias_ramp = {$ramp_run}.ibias_ramp
let ibias_release = i(vmeas)
wrdata startup.dat ibias_ramp ibias_release
.endc
.end
