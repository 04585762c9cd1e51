offset: virtual-ground offset of the closed converter loop

.include controls.inc
.include converter.inc

.control
set num_threads=1
op
let offset_mv = 1000*(v(we) - v(vg))
echo offset_mv = $&offset_mv
.endc
.end
