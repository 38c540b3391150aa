# Test-current ratio under mismatch

The test current is read as a tester reads it, from the whole channel. The inject bench raises TEST at code 0 and lowers it again, then applies a known 100 nA bench pulse into the same input in the same sample. Both steps are taken from the resting output with TEST low, so the channel never carries more than one of the two currents and stays under the code-0 ambient limit at every corner. The ratio of the two steps gives the test current, which is held against one tenth of the current measured at the IBIAS pin. No ideal source holds INP or the outputs in that bench. The direct bench reads the same current where it enters the input, with INP and INN held at the common mode by sources that read them.

Each sample draws every device's mismatch with its own fixed seed, and sample n uses seed n in CI's 30-sample rows and in `make mc` alike. `make mc` runs the rows over 300 samples at tt, slow and fast. The tables below are its record, misses included.

## Through the channel, into INP (row test_ratio)

<!-- test_ratio -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit 2aaaf4e, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt | 300 | -0.087 | 0.613 | sample 133, 1.824 % | none |
| slow | 300 | -0.025 | 0.655 | sample 133, 2.018 % | none |
| fast | 300 | -0.148 | 0.572 | sample 294, -1.672 % | none |

<!-- /test_ratio -->

## Through the channel, into INN (row test_ratio_inn)

<!-- test_ratio_inn -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit 2aaaf4e, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt tsel=1 | 300 | -0.086 | 0.613 | sample 133, 1.839 % | none |
| slow tsel=1 | 300 | -0.025 | 0.656 | sample 133, 2.028 % | none |
| fast tsel=1 | 300 | -0.146 | 0.573 | sample 133, 1.664 % | none |

<!-- /test_ratio_inn -->

## At the injector cascode, in the channel's own sample (rows test_ratio_source and test_ratio_source_inn)

test_ratio_source (INP) and test_ratio_source_inn (INN) share their runs with test_ratio and test_ratio_inn, so CI runs no sample twice.

<!-- test_ratio_source -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit 2aaaf4e, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt | 300 | -0.035 | 0.614 | sample 133, 1.887 % | none |
| slow | 300 | -0.015 | 0.656 | sample 133, 2.035 % | none |
| fast | 300 | -0.087 | 0.573 | sample 133, 1.715 % | none |

<!-- /test_ratio_source -->

<!-- test_ratio_source_inn -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit 2aaaf4e, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt tsel=1 | 300 | -0.035 | 0.614 | sample 133, 1.887 % | none |
| slow tsel=1 | 300 | -0.015 | 0.656 | sample 133, 2.034 % | none |
| fast tsel=1 | 300 | -0.087 | 0.573 | sample 133, 1.714 % | none |

<!-- /test_ratio_source_inn -->

## Where it enters the input (row test_ratio_direct, tsel 0 for INP and 1 for INN)

<!-- test_ratio_direct -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit 2aaaf4e, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt tsel=0 | 300 | -0.105 | 0.595 | sample 122, -1.995 % | none |
| tt tsel=1 | 300 | -0.105 | 0.595 | sample 122, -1.995 % | none |
| slow tsel=0 | 300 | -0.091 | 0.637 | sample 122, -2.100 % | none |
| slow tsel=1 | 300 | -0.091 | 0.637 | sample 122, -2.100 % | none |
| fast tsel=0 | 300 | -0.139 | 0.555 | sample 122, -1.914 % | none |
| fast tsel=1 | 300 | -0.139 | 0.555 | sample 122, -1.914 % | none |

<!-- /test_ratio_direct -->

## Reading

Every one of the 900 samples of each reading lies inside the specification's +-5%. The worst in-channel sample is 2.03% (slow, sample 133, into INN), and sigma is 0.57 to 0.66% at the three corners, inside the 1% sigma budgeted for the ratio. The mean is -0.03 to -0.15%. The record before the stretch-row change (make mc on 4c842c8, the 8 uA channel with the 3/2 um pair) gave a worst sample of 1.91%, sigma 0.58 to 0.67% and means of -0.05 to -0.18%; the earlier record of bada45e, whose bench applied its reference pulse on top of the test current and so read the channel's compression, gave +1.76% at fast (doc/failures/inject-stacked-currents.rst).

In the same sample, the in-channel reading and the current at the injector cascode differ by -0.06% on average at fast (sigma 0.026%, worst -0.14%), -0.05% at tt and -0.01% at slow, on both inputs. INP and INN agree within 0.17% sample by sample (worst at fast), because the same injector feeds both. These differences were computed from the record's values table (build/mc/run/spec/values.csv of the run above).

The direct bench reads the current where it enters the input, in the injector fixture. Its netlist differs from the channel's, so its sample n is another draw of mismatch, and it is compared with the others by its statistics only: mean -0.09 to -0.14% and sigma 0.56 to 0.64%.
