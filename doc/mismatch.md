# Test-current ratio under mismatch

The test current is read as a tester reads it, from the whole channel. The inject bench raises TEST at code 0, then applies a known 100 nA bench pulse at the same code in the same sample. The ratio of the two differential steps gives the test current, which is held against one tenth of the current measured at the IBIAS pin. No ideal source holds INP or the outputs in that bench. Each sample draws every device's mismatch with its own fixed seed, and sample n uses seed n in CI's 30-sample row and in `make mc` alike.

`make mc` runs the same row over 300 samples at tt, slow and fast. The table below is its record, misses included.

<!-- mc -->
Written by scripts/mc.tcl from make mc (signoff sim inject --samples 300) on commit bada45e, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Corner | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt | 300 | 0.505 | 0.643 | sample 149, 2.312 % | none |
| slow | 300 | 0.452 | 0.684 | sample 105, 2.438 % | none |
| fast | 300 | 1.762 | 0.634 | sample 149, 3.547 % | none |

<!-- /mc -->

Every one of the 900 samples lies inside the specification's +-5%. Sigma is 0.63 to 0.68% at all three corners, inside the 1% that the plan budgets. The mean is not: at fast it is +1.76%, against the 0.5% systematic share of the budget, so the worst sample (3.55%, fast, sample 149) comes within 1.5% of the limit. The cause of that offset has not been traced yet, and no change was made for it.
