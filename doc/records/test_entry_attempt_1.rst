test_entry at ss_30C_1v08, attempt 1: more grading capacitance
===============================================================

Change: every capacitor of the network 1.012 times the generator's, in a
scratch copy of the generated network; extracted array, Gear integration.

Run: ``signoff sim signoff/blenaro.toml testentry --corner ss_30C_1v08
--samples 0`` on that copy.

Result: entry_error_pct 2.14% against 1.96% at the generator's sizes and
the row's 1%; the wake-up in the same copy read 0.96% at READY and settled
in 262.3 ms. More capacitance lengthens the entry.

Recorded in the array sizing record, Slow-corner test-entry attempts.
