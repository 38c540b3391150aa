# Test-current ratio under mismatch

The test current is read as a tester reads it, from the whole channel. The inject bench raises TEST at code 0 and lowers it again, then applies a known 100 nA bench pulse into the same input in the same sample. Both steps are taken from the resting output with TEST low, so the channel never carries more than one of the two currents and stays under the code-0 ambient limit at every corner. The ratio of the two steps gives the test current, which is held against one tenth of the current measured at the IBIAS pin. No ideal source holds INP or the outputs in that bench. The direct bench reads the same current where it enters the input, with INP and INN held at the common mode by sources that read them.

Each sample draws every device's mismatch with its own fixed seed, and sample n uses seed n in CI's 30-sample rows and in `make mc` alike. `make mc` runs the rows over 300 samples at tt, slow and fast. The tables below are its record, misses included.

## Through the channel, into INP (row test_ratio)

<!-- test_ratio -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit ebc07c0, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt | 300 | -0.117 | 0.625 | sample 72, -1.694 % | none |
| slow | 300 | -0.053 | 0.671 | sample 105, 1.900 % | none |
| fast | 300 | -0.184 | 0.581 | sample 72, -1.657 % | none |

<!-- /test_ratio -->

## Through the channel, into INN (row test_ratio_inn)

<!-- test_ratio_inn -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit ebc07c0, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt tsel=1 | 300 | -0.115 | 0.625 | sample 105, 1.696 % | none |
| slow tsel=1 | 300 | -0.051 | 0.671 | sample 105, 1.912 % | none |
| fast tsel=1 | 300 | -0.181 | 0.581 | sample 72, -1.639 % | none |

<!-- /test_ratio_inn -->

## At the injector cascode, in the channel's own sample (row test_ratio_source, tsel 0 for INP and 1 for INN)

<!-- test_ratio_source -->
<!-- /test_ratio_source -->

## Where it enters the input (row test_ratio_direct, tsel 0 for INP and 1 for INN)

<!-- test_ratio_direct -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit ebc07c0, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt tsel=0 | 300 | -0.104 | 0.595 | sample 122, -1.995 % | none |
| tt tsel=1 | 300 | -0.104 | 0.595 | sample 122, -1.995 % | none |
| slow tsel=0 | 300 | -0.091 | 0.637 | sample 122, -2.100 % | none |
| slow tsel=1 | 300 | -0.091 | 0.637 | sample 122, -2.100 % | none |
| fast tsel=0 | 300 | -0.137 | 0.555 | sample 122, -1.912 % | none |
| fast tsel=1 | 300 | -0.137 | 0.555 | sample 122, -1.912 % | none |

<!-- /test_ratio_direct -->
