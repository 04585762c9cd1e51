test_entry at ss_30C_1v08, attempt 2: less grading capacitance
===============================================================

Change: every capacitor of the network 0.982 times the generator's, in a
scratch copy of the generated network; extracted array, Gear integration.

Run: ``signoff sim signoff/blenaro.toml testentry --corner ss_30C_1v08
--samples 0`` on that copy.

Result: entry_error_pct 1.65% against the row's 1%; the wake-up in the
same copy read 0.40% at READY and settled in 281.7 ms.

Recorded in the array sizing record, Slow-corner test-entry attempts.
