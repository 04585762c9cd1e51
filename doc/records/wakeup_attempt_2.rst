wakeup at ss_30C_1v08, attempt 2: a shorter string, then the graded string
==========================================================================

Change: first, Cf alone with a shorter string traded against linearity (250
units of W = 61.8 um, wells 8.4 um by 5.8 um, Cf a 37.5 um square). Then the
graded string on the schematic, before the array was drawn: Cf 0.017 Cw with
0.15, 0.34 and 0.15 Cw after units 81, 137 and 232, and that network with
every capacitor scaled by one factor s in scratch copies.

Run: ``make wakeup-long`` for the shorter string; ``signoff sim
signoff/blenaro.toml wakeup --corner ss_30C_1v08 --at wake_stop=0.6
--schematic`` for the graded string.

Result: the shorter string gives settle_ms 493.0 and ready_error_pct 60.3,
and its linearity at this corner reads 1.92% against 2%, so it was not
adopted. The graded string gives 339.1 ms. Scaled, the shortest is 103.1 ms
at s = 0.85 with 1.61% at READY, and with the VOUT-end capacitor further cut
to 0.75 of the ladder's value (the generator's network) 100.8 ms with 1.40%
at READY, which misses the function row.

Recorded in the array sizing record, Slow-corner wake-up attempts (items 3
and 4).
