rangegain: transimpedance of a range between two input currents

.include controls.inc
.include converter.inc
iin 0 we dc 0

* range: 1 and 10 read VOUT, 100 reads VOUT_X10

* the two currents: 0 and -1 pA in the 100 GOhm range
.param low=0 high=-1p
vlow low_node 0 {low}
rlow low_node 0 1
vhigh high_node 0 {high}
rhigh_current high_node 0 1

.control
set num_threads=1
let low = @vlow[dc]
let high = @vhigh[dc]
echo i_in vout vout_x10 we vg > rangegain.dat
foreach level $&low $&high
  alter iin dc = $level
  op
  let vout = v(vout) - v(vss)
  let vout_x10 = v(vout_x10) - v(vss)
  let we = v(we) - v(vss)
  let vg = v(vg) - v(vss)
  echo $level $&vout $&vout_x10 $&we $&vg >> rangegain.dat
end
.endc
.end
