wakeup at ss_30C_1v08, attempt 1: Cf alone across the string
============================================================

Change: a first sizing with no grading capacitors, a 2.61 pF cap_cmim Cf
(0.45 Cw) alone across the 280-unit string, schematic array.

Run: ``make wakeup-long``, which is ``signoff sim signoff/blenaro.toml wakeup
--corner ss_30C_1v08 --at wake_stop=1.6`` (a 1.6 s record, 12.5 minutes on
one core).

Result: settle_ms 779.5 against the row's 100 ms, and ready_error_pct 68.2.
R Cw at this corner is about 565 ms, because R rises 9.6 times from tt while
the wells' Cw stays, and Cf alone settles the string in about 1.4 R Cw. The
choice of channel length does not help: L = 0.3 um gives the same R Cw and
L = 0.13 um twice it.

Recorded in the array sizing record, Slow-corner wake-up attempts (items 1
and 2).
