wakeup at ss_30C_1v08, attempt 3: the graded string on the extracted array
==========================================================================

Change: the generator's graded network on the drawn and extracted array,
with Gear integration, and that network with every capacitor scaled by one
factor s in scratch copies.

Run: ``signoff sim signoff/blenaro.toml wakeup --corner ss_30C_1v08 --at
wake_stop=0.6`` (0.4 s for the scaled copies), and ``make wakeup-long``
(1.6 s) for the generator's network.

Result: settle_ms 282.4 with ready_error_pct 0.35 and a peak 2.0% above the
final level; the long record holds within 0.5% of that level from 0.6 s on.
The shortest wake-up is 120.2 ms at s = 1.059, which misses the function row
with 3.05% at READY, and only s up to about 1.012 keeps READY within 1%
(262.3 ms). The generator keeps s = 1. The later compensation of the
converter op-amp (5.5 pF) moved the figure to 275.2 ms in the whole run of
2026-12-25.

Recorded in the array sizing record, Slow-corner wake-up attempts (items 5
to 7).
