# Test-current ratio under mismatch

The test current is read as a tester reads it, from the whole channel. The inject bench raises TEST at code 0 and lowers it again, then applies a known 100 nA bench pulse into the same input in the same sample. Both steps are taken from the resting output with TEST low, so the channel never carries more than one of the two currents and stays under the code-0 ambient limit at every corner. The ratio of the two steps gives the test current, which is held against one tenth of the current measured at the IBIAS pin. No ideal source holds INP or the outputs in that bench. The direct bench reads the same current where it enters the input, with INP and INN held at the common mode by sources that read them.

Each sample draws every device's mismatch with its own fixed seed, and sample n uses seed n in CI's 30-sample rows and in `make mc` alike. `make mc` runs the rows over 300 samples at tt, slow and fast. The tables below are its record, misses included.

## Through the channel, into INP (row test_ratio)

<!-- test_ratio -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit 4c842c8, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt | 300 | -0.117 | 0.625 | sample 72, -1.694 % | none |
| slow | 300 | -0.053 | 0.671 | sample 105, 1.900 % | none |
| fast | 300 | -0.184 | 0.581 | sample 72, -1.657 % | none |

<!-- /test_ratio -->

## Through the channel, into INN (row test_ratio_inn)

<!-- test_ratio_inn -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit 4c842c8, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt tsel=1 | 300 | -0.115 | 0.625 | sample 105, 1.696 % | none |
| slow tsel=1 | 300 | -0.051 | 0.671 | sample 105, 1.912 % | none |
| fast tsel=1 | 300 | -0.181 | 0.581 | sample 72, -1.639 % | none |

<!-- /test_ratio_inn -->

## At the injector cascode, in the channel's own sample (rows test_ratio_source and test_ratio_source_inn)

The record below was made while one row, test_ratio_source, held both inputs (tsel 0 for INP, tsel 1 for INN). It has since been split into test_ratio_source (INP) and test_ratio_source_inn (INN), which share their runs with test_ratio and test_ratio_inn, so CI runs no sample twice. The figures are the same readings.

<!-- test_ratio_source -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit 4c842c8, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt tsel=0 | 300 | -0.063 | 0.626 | sample 105, 1.744 % | none |
| tt tsel=1 | 300 | -0.063 | 0.626 | sample 105, 1.744 % | none |
| slow tsel=0 | 300 | -0.048 | 0.672 | sample 105, 1.904 % | none |
| slow tsel=1 | 300 | -0.048 | 0.672 | sample 105, 1.905 % | none |
| fast tsel=0 | 300 | -0.109 | 0.583 | sample 72, -1.580 % | none |
| fast tsel=1 | 300 | -0.109 | 0.583 | sample 72, -1.579 % | none |

<!-- /test_ratio_source -->

<!-- test_ratio_source_inn -->
(in the record above, under tsel=1)
<!-- /test_ratio_source_inn -->

## Where it enters the input (row test_ratio_direct, tsel 0 for INP and 1 for INN)

<!-- test_ratio_direct -->
Written by scripts/mc.tcl from make mc (signoff sim inject direct --samples 300) on commit 4c842c8, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside -5 to 5 % |
|---|---|---|---|---|---|
| tt tsel=0 | 300 | -0.104 | 0.595 | sample 122, -1.995 % | none |
| tt tsel=1 | 300 | -0.104 | 0.595 | sample 122, -1.995 % | none |
| slow tsel=0 | 300 | -0.091 | 0.637 | sample 122, -2.100 % | none |
| slow tsel=1 | 300 | -0.091 | 0.637 | sample 122, -2.100 % | none |
| fast tsel=0 | 300 | -0.137 | 0.555 | sample 122, -1.912 % | none |
| fast tsel=1 | 300 | -0.137 | 0.555 | sample 122, -1.912 % | none |

<!-- /test_ratio_direct -->

## Reading

Every one of the 900 samples of each reading lies inside the specification's +-5%. The worst in-channel sample is 1.91% (slow, sample 105, into INN), and sigma is 0.58 to 0.67% at the three corners, inside the 1% sigma budgeted for the ratio. The mean is -0.05 to -0.18%, against +1.76% at fast in the earlier record of bada45e, whose bench applied its reference pulse on top of the test current and so read the channel's compression (doc/failures/inject-stacked-currents.rst).

In the same sample, the in-channel reading and the current at the injector cascode differ by -0.07% on average at fast (sigma 0.012%, worst -0.11%), -0.05% at tt and -0.005% at slow, on both inputs (computed from the record's values table). INP and INN agree within 0.01% sample by sample, because the same injector feeds both.

The direct bench reads the current where it enters the input, in the injector fixture. Its netlist differs from the channel's, so its sample n is another draw of mismatch, and it is compared with the others by its statistics only: mean -0.09 to -0.14% and sigma 0.56 to 0.64%.
