linearity: converter output against electrode current, normal mode

.include controls.inc
.include converter.inc
iin 0 we dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gain and zero-input output at this corner set the sweep
op
let zero = v(vout)
let above = v(vout) - v(vg)
set zero = $&zero
set above = $&above
alter iin dc = -1p
op
let gain = (v(vout) - $zero)/1e-12
let first = ($above - 0.010)/gain
let last = ($above - 0.240)/gain
let step = (last - first)/40
set first = $&first
set step = $&step
dc iin $&first $&last $&step

let i_in = $first + $step*vector(length(v(vout)))
let vout = v(vout) - v(vss)
let we = v(we) - v(vss)
let vg = v(vg) - v(vss)
wrdata linearity.dat i_in vout we vg
.endc
.end
