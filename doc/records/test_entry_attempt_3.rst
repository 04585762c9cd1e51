test_entry at ss_30C_1v08, attempt 3: the least grading capacitance that the wake-up allows
===========================================================================================

Change: every capacitor of the network 0.965 times the generator's, in a
scratch copy of the generated network; extracted array, Gear integration.

Run: ``signoff sim signoff/blenaro.toml testentry --corner ss_30C_1v08
--samples 0`` on that copy.

Result: entry_error_pct 1.16% against the row's 1%, and the function row
then misses: the wake-up in the same copy read 1.26% at READY (limit 1%)
and settled in 293.9 ms. No scale meets both rows, so the generator keeps
its sizes and test_entry stays pending at this corner with 1.96%.

Recorded in the array sizing record, Slow-corner test-entry attempts.
