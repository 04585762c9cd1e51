buffer: readback buffer loop gain as a follower on the VSENSE pin load

* supply and virtual ground through their source impedance
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vvg vg_source 0 {vg}
rvg vg_source vg 1k
cvg vg 0 100p

* the buffer as in the core, powered as in test mode, break after its output
von on 0 {vdd}
voff off 0 0
xbias vdd 0 on off ibias_spare ibias ibias_x10 ibias_timer beta_bias
xbuffer vg vsense_fb buf_out vdd 0 ibias on off on off miller_opamp
cwire_sense vsense 0 20f

* VSENSE pin load
cload vsense 0 2p

* double injection at the break, output side to the load and back to inn
vinject vsense buf_out dc 0 ac 0
iinject 0 vsense dc 0 ac 0
rfb vsense vsense_fb 1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter vinject acmag = 1
alter iinject acmag = 0
ac dec 20 10m 100meg
set voltage_run = $curplot
let tv = -v(buf_out)/v(vsense)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 10m 100meg
let ti = i(vinject)/(1 - i(vinject))
let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata buffer.dat loop_re loop_im
.endc
.end
