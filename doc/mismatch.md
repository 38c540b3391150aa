# Test-current ratio under mismatch

The test current is read as a tester reads it, from the whole channel. The inject bench raises TEST at code 0, then applies a known 100 nA bench pulse at the same code in the same sample. The ratio of the two differential steps gives the test current, which is held against one tenth of the current measured at the IBIAS pin. No ideal source holds INP or the outputs in that bench. Each sample draws every device's mismatch with its own fixed seed, and sample n uses seed n in CI's 30-sample row and in `make mc` alike.

`make mc` runs the same row over 300 samples at tt, slow and fast. The table below is its record, misses included.

<!-- mc -->
<!-- /mc -->
