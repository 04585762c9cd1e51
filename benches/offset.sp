offset: virtual-ground offset of the closed converter loop

.include controls.inc
.include converter.inc

.control
set num_threads=1
* straight to gmin stepping: in some mismatch samples (seed 12 at
* tt_37C_1v20) ngspice's first direct Newton iterations left a NaN in an
* rhigh unit of the range divider's R1 and then found no operating point;
* the option changes the path to the operating point, not the point
option noopiter
op
let offset_mv = 1000*(v(we) - v(vg))
echo offset_mv = $&offset_mv
.endc
.end
