# Satrel datasheet

Satrel is a fully differential shunt-feedback transimpedance channel for wrist-worn PPG receivers on IHP SG13G2. It draws about 22 uW at 1.2 V, gives 119 dBOhm at its highest gain at typical, and has four gain codes and a production test mode that can test either input. It runs from 1.08 to 1.32 V over -10 to 70 C.

An NMOS pair with rhigh loads amplifies the difference of the two inputs, and its load nodes are the outputs. Each side is closed by 1 MOhm of rhigh with a cap_cmim in parallel. Two more rhigh branches, each behind a transmission gate at the virtual-ground end, lower the gain. A common-mode loop holds the outputs at a replica of the input device's Vgs plus the tail's headroom, and a bias mirror fed by the reference current carries a test current of one tenth of it, which TEST and TSEL steer into either input. The channel has no clocked logic.

This note is written for the chip team. Each table says which run made it. "Extracted" means that all six leaves were simulated from their extracted layout, with the straps' capacitance from the macro's extraction as wire loads at the top level. "Extracted core" marks a table from an earlier run, in which only some leaves were extracted and the rest ran from their SPICE netlists with estimated wire loads. "Model" means the Verilog-A model.

## Block diagram

```
                 VDD
                  |                 GAIN0 GAIN1
   IBIAS --> satrel_bias            |     |
   TEST, TSEL --> (satrel_injsw) -- 0.1 uA to INP or INN, or to REF while TEST is low
                  | NBIAS     +---- satrel_fbnet ----+
                  v           | 1 M + 0.75 pF, 333 k |
   INP  ----+-----------------+ and 56 k switched    +---- OUTN
            |  satrel_amp                            |
            |  satrel_pair, rhigh loads,             |
            |  PMOS trim sources, NMOS tail          |
   INN  ----+-----------------+                      +---- OUTP
                  ^ TRIM      +----------------------+       |
                  |                                          |
              satrel_cmfb <-- averaged outputs --------------+
              replica REF, diode-loaded error amplifier
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, VSS is the substrate |
| INP | input | photodiode anode, a virtual ground at the input common mode |
| INN | input | matching input, 10 pF to VSS |
| OUTP, OUTN | output | differential output, V(OUTP) - V(OUTN) = +I Zt for a current I sourced into INP |
| GAIN0, GAIN1 | digital input | code = 2 GAIN1 + GAIN0, each high level adds a branch |
| TEST | digital input | high steers one tenth of the reference current into an input |
| TSEL | digital input | picks that input: low for INP, high for INN |
| IBIAS | current input | 1 uA drawn out of the pin by the reference, a PMOS diode inside |

All figures are taken with the bench of the specification: a 10 pF photodiode with 1 nA of dark current on INP, 10 pF on INN, 1 pF on each output, the pins driven through 1 kOhm and the reference sink in parallel with 100 MOhm.

## Gain codes

Every branch is a chain of one 55.6 kOhm rhigh unit, so the networks are 18, 18 || 6, 18 || 1 and 18 || 6 || 1 units (1 MOhm, 250 kOhm, 52.6 kOhm and 45.5 kOhm nominal). "Step less ratio" is how far each code's step from code 0 lies from the step of its network ratio (-12.04, -25.58 and -26.85 dB). At codes 2 and 3 the network feeds signal current forward into the outputs, and Zt is close to Rf - 1/gm, so the step there is set by gm about as much as by the ratio. Phase margin is that of the transimpedance loop, broken between the amplifier and the network.

<!-- codes -->
Written by scripts/datasheet.tcl from make datasheet on commit b245c78, 2026-12-23; every leaf ran extracted.

| Code | Corner | Zt (dBOhm) | Step (dB) | Step less ratio (dB) | Bandwidth (kHz) | Phase margin (deg) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | tt | 119.27 | 0.00 | +0.00 | 110.4 | 117.3 |
| 0 | slow | 122.09 | 0.00 | +0.00 | 85.58 | 122.2 |
| 0 | fast | 115.61 | 0.00 | +0.00 | 141.5 | 109.6 |
| 0 | fast_wcs | 120.31 | 0.00 | +0.00 | 91.68 | 120.7 |
| 0 | slow_bcs | 117.46 | 0.00 | +0.00 | 137.8 | 112.5 |
| 1 | tt | 106.89 | -12.37 | -0.33 | 404.2 | 92.3 |
| 1 | slow | 109.83 | -12.25 | -0.21 | 333.1 | 95.4 |
| 1 | fast | 103.02 | -12.60 | -0.56 | 473.5 | 91.9 |
| 1 | fast_wcs | 107.95 | -12.36 | -0.32 | 340.7 | 94.7 |
| 1 | slow_bcs | 105.05 | -12.41 | -0.37 | 486.2 | 90.4 |
| 2 | tt | 91.49 | -27.77 | -2.20 | 979.1 | 84.0 |
| 2 | slow | 95.17 | -26.92 | -1.35 | 951.7 | 81.6 |
| 2 | fast | 86.04 | -29.57 | -4.00 | 969.7 | 88.3 |
| 2 | fast_wcs | 92.63 | -27.68 | -2.10 | 869.7 | 84.5 |
| 2 | slow_bcs | 89.43 | -28.03 | -2.46 | 1080 | 84.7 |
| 3 | tt | 89.76 | -29.50 | -2.65 | 1005 | 84.7 |
| 3 | slow | 93.62 | -28.47 | -1.63 | 998.6 | 82.0 |
| 3 | fast | 83.84 | -31.77 | -4.92 | 980.5 | 89.0 |
| 3 | fast_wcs | 90.93 | -29.38 | -2.54 | 897 | 85.1 |
| 3 | slow_bcs | 87.59 | -29.87 | -3.03 | 1102 | 85.5 |
<!-- /codes -->

![Zt against frequency](satrel_zt.png)

The plot was made by `make plots` (scripts/plots.tcl) on commit 76e0ba1 from the ac bench at tt, with the three drawn blocks extracted and the rest schematic.

### Temperature and supply

The tables give Zt at 1 kHz for every code at tt, over the temperature range at 1.2 V and over the supply range at 27 C (the ac bench with `--at temp` and `--at vdd`). The change is taken from the first point of the sweep to the last, in percent of Zt in Ohm.

Code 0 falls 19.0% from -10 to 70 C, close to the 18.4% that rhigh's -2300 ppm/K gives over 80 K. Code 3 falls 30.9%, because its Zt is close to Rf - 1/gm and the pair's gm falls as it warms. The steps between codes therefore widen with temperature. Before the stretch-row change (8 uA tail, 3/2 um pair; make datasheet on 4c842c8) code 0 fell 18.6% and code 3 33.2%. The supply moves Zt by 0.2% or less over 1.08 to 1.32 V.

<!-- temperature -->
Written by scripts/datasheet.tcl from make datasheet on commit b245c78, 2026-12-23; every leaf ran extracted.

| Code | -10 C (dBOhm) | 27 C (dBOhm) | 70 C (dBOhm) | Change, -10 to 70 C (%) |
| --- | --- | --- | --- | --- |
| 0 | 120.10 | 119.27 | 118.26 | -19.0 |
| 1 | 107.78 | 106.89 | 105.80 | -20.4 |
| 2 | 92.77 | 91.49 | 89.82 | -28.7 |
| 3 | 91.14 | 89.76 | 87.93 | -30.9 |
<!-- /temperature -->

![Zt against temperature](satrel_zt_temperature.png)

<!-- supply -->
Written by scripts/datasheet.tcl from make datasheet on commit b245c78, 2026-12-23; every leaf ran extracted.

| Code | 1.08 V (dBOhm) | 1.2 V (dBOhm) | 1.32 V (dBOhm) | Change, 1.08 to 1.32 V (%) |
| --- | --- | --- | --- | --- |
| 0 | 119.26 | 119.27 | 119.27 | +0.1 |
| 1 | 106.89 | 106.89 | 106.90 | +0.1 |
| 2 | 91.51 | 91.49 | 91.49 | -0.2 |
| 3 | 89.77 | 89.76 | 89.77 | -0.1 |
<!-- /supply -->

![Zt against supply](satrel_zt_supply.png)

Both plots were made by `make plots` on commit 76e0ba1 from the ac bench at tt, with the three drawn blocks extracted and the rest schematic. They show the change from Zt at 27 C and at 1.2 V.

## Noise, power and operating point

Noise is integrated from 10 Hz to 40 kHz at code 0 with no ambient and the photodiode noiseless. The two feedback resistors give 36.9 pA of the 42.4 pA at tt, and the input pair and the trim sources the rest, about a fifth of the power in 1/f (`make budget` on commit 5f28565). The error budget (doc/error_budget.md) gives the expression and compares it with .noise term by term. Power includes the reference branch.

<!-- corners -->
Written by scripts/datasheet.tcl from make datasheet on commit b245c78, 2026-12-23; every leaf ran extracted.

| Corner | Noise, 10 Hz to 40 kHz (pA) | Density at 100 Hz, 1 kHz, 10 kHz (fA/rtHz) | Power (uW) | Output common mode (mV) | Input common mode (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 42.36 | 566, 252, 198 | 21.73 | 580.3 | 580.8 |
| slow | 34.13 | 413, 192, 159 | 19.37 | 688.2 | 688.9 |
| fast | 55.5 | 822, 349, 260 | 24.66 | 508.4 | 508.8 |
| fast_wcs | 42.88 | 546, 248, 200 | 20.47 | 536.9 | 537.5 |
| slow_bcs | 44.23 | 647, 275, 207 | 18.26 | 591.3 | 591.7 |
<!-- /corners -->

![Input noise density](satrel_noise.png)

The noise density plot was made by the same `make plots` run from the noise bench at tt, slow and fast, code 0.

### Noise at every code

The same noise bench was run at every code (`--at code=0,1,2,3`). The table gives the noise integrated from 10 Hz to 40 kHz and the density at 10 kHz. The noise rises as the code lowers Zt, from 42.4 pA at code 0 to 103 pA at code 1 and 538 pA at code 3 at tt. Fast is the worst corner at every code and slow the best. The 80 pA limit of the specification applies to code 0.

<!-- noise -->
Written by scripts/datasheet.tcl from make datasheet on commit b245c78, 2026-12-23; every leaf ran extracted.

| Code | tt (pA) | slow (pA) | fast (pA) | fast_wcs (pA) | slow_bcs (pA) | tt (fA/rtHz) | slow (fA/rtHz) | fast (fA/rtHz) | fast_wcs (fA/rtHz) | slow_bcs (fA/rtHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 42.4 | 34.1 | 55.5 | 42.9 | 44.2 | 198 | 159 | 260 | 200 | 207 |
| 1 | 103 | 78.0 | 146 | 102 | 112 | 458 | 351 | 640 | 456 | 492 |
| 2 | 448 | 299 | 796 | 432 | 521 | 1780 | 1200 | 3140 | 1730 | 2050 |
| 3 | 538 | 351 | 1010 | 517 | 636 | 2130 | 1400 | 3970 | 2060 | 2480 |
<!-- /noise -->

## Supply rejection

The psrr bench gives the fixture's supply source an AC magnitude of 1 V and reads the differential output, with the rest of the bench as every other bench uses it. The figure is

    20 log10(|V(OUTP) - V(OUTN)| / |V(VDD)|)   (dB)

so a more negative figure is a better rejection, and the worst sample is the highest. The gain, TEST and TSEL pins and the reference sink are driven from quiet sources.

The bench photodiode has its cathode on VDD, so its 10 pF turns the ripple into a current of 2 pi f x 10 pF per volt into INP, which the channel amplifies as it does the photocurrent. At code 0 and 1 kHz this is 2 pi x 1 kHz x 10 pF x 919 kOhm, or -24.8 dB, within 0.2 dB of the figure. A second reading in the same run moves the 10 pF from VDD to VSS, as if the cathode sat on a quiet node, and leaves the ripple that passes the channel itself. The channel is symmetric, so that share comes mostly from mismatch, and its worst sample lies at least 9.7 dB below the median of the first reading (code 3, 1 kHz). The photodiode's path therefore makes at least 67% of the output ripple in every row, and all but 1.1% at code 0. A photodiode whose cathode is on a filtered node brings the figure down towards the second reading.

The table gives the median and the worst of 30 fixed-seed mismatch samples at tt for codes 0 and 3.

<!-- psrr -->
Written by scripts/datasheet.tcl from make datasheet on commit b245c78, 2026-12-23; every leaf ran extracted.

| Code | Frequency | Samples | Cathode on VDD, median (dB) | Cathode on VDD, worst (dB) | Cathode quiet, median (dB) | Cathode quiet, worst (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| 0 | 1 kHz | 30 | -24.7 | -24.6 | -72.6 | -63.7 |
| 0 | 100 kHz | 30 | 12.7 | 12.8 | -58.1 | -49.8 |
| 3 | 1 kHz | 30 | -53.9 | -53.4 | -72.7 | -63.6 |
| 3 | 100 kHz | 30 | -14.1 | -13.7 | -67.5 | -59.3 |
<!-- /psrr -->

## Overload

The overload bench applies a 10 uA photocurrent pulse of 50 us with 1 us edges at code 0, 29 to 81 times the code's ambient limit, at every corner. Recovery is the time from the end of the pulse until the output stays within 1% of the swing that the pulse reached.

During the pulse the output clips and INP leaves its virtual ground. In the bench it rises until the PMOS devices of the two gain switches that code 0 holds off begin to conduct. Their gates are at VDD, so with INP 0.22 to 0.37 V above VDD they pass the pulse into the 333 kOhm and 56 kOhm branches towards OUTN. At the end of the pulse they carry 86 to 94% of the current that leaves INP through the network. The bench takes this share from the voltages across the branches, which are chains of one resistor unit, so it needs no resistance value.

A real photodiode is forward-biased once INP rises above its cathode at VDD, which the bench photodiode (a capacitor and current sources) never is. The overload_junction bench repeats the run with a diode from INP to VDD in parallel with the bench photodiode. Its saturation current is the bench's 1 nA dark current at every temperature, and it replaces the dark current source. A photodiode with 1 nA of dark current can have no larger saturation current, so this run gives the lowest clamp that such a photodiode sets. With the junction INP stops 0.21 to 0.23 V above VDD at every corner, the junction takes 1.2 to 9.4 uA of the pulse (least at fast, where the switches conduct from 0.22 V), and recovery is up to 2.2 us shorter. A photodiode with a smaller saturation current clamps higher, up to the level that the switches set.

<!-- overload -->
Written by scripts/datasheet.tcl from make datasheet on commit b245c78, 2026-12-23; every leaf ran extracted.

| Corner | Recovery (us) | Output peak (mV) | INP rise above rest (mV) | INP above VDD (mV) | Network current through the off switches (%) | With junction, INP above VDD (mV) | With junction, junction current (uA) | With junction, recovery (us) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 17.8 | 683 | 922 | 303 | 91 | 231 | 7.55 | 17.0 |
| slow | 19.1 | 631 | 766 | 374 | 94 | 208 | 9.37 | 17.0 |
| fast | 14.3 | 772 | 1030 | 218 | 86 | 209 | 1.17 | 14.3 |
| fast_wcs | 21.1 | 569 | 786 | 244 | 94 | 227 | 2.15 | 20.9 |
| slow_bcs | 12.6 | 645 | 848 | 360 | 90 | 206 | 8.87 | 11.4 |
<!-- /overload -->

## Offset

The untrimmed differential output offset at rest is given from 100 fixed-seed mismatch samples at tt. The offset bench cancels the photodiode's 1 nA dark current before it reads the output, and its share of the output is given beside. With a capacitive source the DC noise gain is one, so the pair's input offset reaches the output unscaled and the offset does not depend on the code.

<!-- offset -->
Written by scripts/datasheet.tcl from make datasheet on commit b245c78, 2026-12-23; every leaf ran extracted.

| Code | Samples | Mean (mV) | Sigma (mV) | Dark-current share (mV) |
| --- | --- | --- | --- | --- |
| 0 | 100 | -0.148 | 1.240 | 0.931 |
| 1 | 100 | -0.148 | 1.240 | 0.224 |
| 2 | 100 | -0.148 | 1.240 | 0.038 |
| 3 | 100 | -0.148 | 1.240 | 0.031 |
<!-- /offset -->

## Ambient light

An ambient current lowers the INP device's Vds by the network drop. The table gives the largest ambient current at which every one of the 49 amplifier transistors stays saturated, from a 4 ms ramp (the ambient_limit bench). At every corner and code the INP device limits. At code 3 the channel accepts the 2 uA of the specification with 47% to spare at fast_wcs, where the input Vgs is least and the network largest.

<!-- ambient -->
Written by scripts/datasheet.tcl from make datasheet on commit b245c78, 2026-12-23; every leaf ran extracted.

| Code | tt (uA) | slow (uA) | fast (uA) | fast_wcs (uA) | slow_bcs (uA) |
| --- | --- | --- | --- | --- | --- |
| 0 | 0.214 | 0.214 | 0.2 | 0.123 | 0.344 |
| 1 | 0.868 | 0.865 | 0.818 | 0.498 | 1.39 |
| 2 | 4.37 | 4.27 | 4.34 | 2.51 | 7.07 |
| 3 | 5.13 | 4.99 | 5.16 | 2.95 | 8.32 |
<!-- /ambient -->

![Ambient step at code 3](satrel_ambient.png)

The plot shows the 2 uA ambient step at code 3 (ambient bench at tt, slow and fast, `make plots` on commit 76e0ba1). The output settles to 1% within 1.5 us at every corner (row ambient_settle).

## Verilog-A model

model/satrel.va is compiled by OpenVAF (`make model` builds it and runs the model bench at CORNER). For each code it has a transimpedance and a pole pair (natural frequency and q), an input capacitance, an input-referred noise with a white floor, a 1/f corner and the rise of the amplifier's voltage noise across the input capacitance, the output common mode, the output swing up to the code's ambient limit, and one tenth of the reference current into INP (into INN with TSEL high) while TEST is high.

The model bench fits every parameter from block simulations at its own corner and never from the channel's own response:

- The amplifier's gain, output conductance and poles come from the loop broken between the amplifier and the network, with a voltage and a current injection, which give Gm and Yo at every frequency.
- Each code's network comes from satrel_fbnet alone, as its two-port admittances.
- The input capacitance is read at INP in the broken loop, less the photodiode.
- The voltage noise is .noise of the amplifier with its inputs held.
- The output swing comes from a DC sweep of current into INP alone, on the amplifier, common-mode loop, bias and network, as the photodiode drives it. The same sweep gives the code's ambient limit, the current at which the first amplifier transistor leaves saturation, and the fit ends there.

The fit then closes the loop with the 10 pF photodiode and 1 pF loads and fits the pole pair of each code. The bench simulates the transistor channel's AC at the same corner and compares the bandwidths. The model's input is a low-impedance sense, so it is valid for the 10 pF photodiode that its poles were closed with.

The swing v of each code solves zt I = v (1 + k1 x + ... + k6 x^6), where x is v over the output at the ambient limit. The coefficients are fitted to the transistors' DC output and to their small-signal Zt at every point of the sweep. A current into INN gives the mirror image. Past the ambient limit the model goes on at its end slope and no longer follows the transistors, which leave saturation there. The bench holds the model's DC output and its Zt at 1 kHz at half of each code's limit against the transistor channel with the same ambient current.

The PPG bench fits again at its corner, then runs an 8 s record on the model: 1 uA of LED photocurrent with a 1% pulse at 1.1 beats per second, 2% rms of baseline wander from a seeded PWL with a value every 2 s, and a 1 uA ambient-light step at 4 s. It takes the highest-gain code whose ambient limit holds the record's largest current, 2.07 uA with the wander at three sigma. The pulse amplitude is fitted over three beats before the step and three beats after it, on the record less the same record without its pulse, so that wander and the step cancel. The amplitude error is the change of the model's small-signal Zt between the two operating points, and is zero for a linear model. The record runs at code 2 at every corner and meets the 1% stretch row, with 0.02% at slow to 0.60% at fast (the table below). With the 12 uA tail built from 1 um long units it read 1.07% at fast (doc/failures/tail-length-ppg.rst).

<!-- model -->
Written by scripts/datasheet.tcl from make datasheet on commit b245c78, 2026-12-23; every leaf ran extracted.

| Corner | Code 0, model/channel (kHz) | Code 1, model/channel (kHz) | Code 2, model/channel (kHz) | Code 3, model/channel (kHz) | Worst error (%) | Model noise (pA) | PPG code | PPG amplitude error (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 110.6 / 110.6 | 403.1 / 404.9 | 969.6 / 980.9 | 993.4 / 1007 | 1.35 | 41.5 | 2 | 0.37 |
| slow | 85.7 / 85.75 | 332.8 / 333.8 | 938.2 / 953.2 | 987 / 1000 | 1.56 | 33.5 | 2 | 0.02 |
| fast | 141.7 / 141.8 | 472.8 / 474.4 | 961.8 / 971.6 | 980.4 / 982.5 | 1.01 | 54.1 | 2 | 0.60 |
| fast_wcs | 91.8 / 91.86 | 340.2 / 341.4 | 861.8 / 871.2 | 886.7 / 898.6 | 1.33 | 41.9 | 2 | 0.51 |
| slow_bcs | 138 / 138.1 | 485.1 / 487.1 | 1071 / 1082 | 1090 / 1104 | 1.22 | 43.4 | 2 | 0.47 |
<!-- /model -->

## Tester's procedure

A tester runs at one temperature and one supply, so its windows come from the process and passive corners at that condition (27 C and 1.2 V, with tt, ss and ff transistors, each with typical, wcs and bcs passives) and not from the five corners of the specification. `make testmode CODE=n TSEL=t` selects code n, raises TEST at 40 us and prints the differential step, with the test current into INP (t = 0) or into INN (t = 1). The step into INN has the opposite sign. The test current is one tenth of the current drawn out of IBIAS, so each step is I_ref/10 x Zt of the code on that side, and the windows assume the 1 uA reference.

The procedure for each part:

1. Apply VDD and the 1 uA reference, and wait 100 us (start-up took at most 28.1 us, at slow, in the CI run of 6800edb).
2. For each code, set GAIN0 and GAIN1, hold TEST and TSEL low, read the differential output, raise TEST and read it again after 50 us. Lower TEST, raise TSEL and repeat, so that each code gives a step into INP and a step into INN.
3. The part passes where each of the eight steps lies in its window, and each ratio of two steps on the same input lies in its window (codes 1, 2 and 3 against code 0, and code 3 against code 2).

The step windows below run from the least step over the nine corners to the greatest, each end widened by the worst test-current ratio error of the 300-sample mismatch record (doc/mismatch.md). `make tester` writes them.

<!-- tester -->
Written by scripts/tester.tcl from make tester on commit bf0eef4, 2026-12-23, the three drawn blocks extracted and the rest schematic, with the mismatch record of make mc (signoff sim inject direct --samples 300) on commit 2aaaf4e, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Code | Input | Least step (mV) | Greatest step (mV) | Window (mV) |
|---|---|---|---|---|
| 0 | INP | 68.02 (tester_ss_bcs) | 116.5 (tester_ff_wcs) | 66.64 to 118.9 |
| 0 | INN | -116.5 (tester_ff_wcs) | -68.02 (tester_ss_bcs) | -118.9 to -66.64 |
| 1 | INP | 16.11 (tester_ss_bcs) | 28.33 (tester_ff_wcs) | 15.79 to 28.91 |
| 1 | INN | -28.33 (tester_ff_wcs) | -16.11 (tester_ss_bcs) | -28.91 to -15.79 |
| 2 | INP | 2.459 (tester_ss_bcs) | 5.081 (tester_ff_wcs) | 2.41 to 5.184 |
| 2 | INN | -5.081 (tester_ff_wcs) | -2.46 (tester_ss_bcs) | -5.184 to -2.41 |
| 3 | INP | 1.95 (tester_ss_bcs) | 4.227 (tester_ff_wcs) | 1.91 to 4.312 |
| 3 | INN | -4.227 (tester_ff_wcs) | -1.95 (tester_ss_bcs) | -4.313 to -1.91 |

The step windows are widened by 2.028 %, the worst test-current ratio error of the mismatch record. Of the 30 mismatch samples at tester_tt, 30 pass the whole procedure.

<!-- /tester -->

The step windows of codes 2 and 3 overlap, so the ratios separate them. A ratio of two steps on the same part does not depend on the test current or on the absolute value of rhigh, so its windows are much narrower than the steps'. Each ratio window spans the nine corners and is widened by the largest deviation of that ratio, over 30 mismatch samples at tester_tt, from its value without mismatch.

<!-- tester_ratios -->
Written by scripts/tester.tcl from make tester on commit bf0eef4, 2026-12-23, the three drawn blocks extracted and the rest schematic, with the mismatch record of make mc (signoff sim inject direct --samples 300) on commit 2aaaf4e, 2026-12-23; signoff printed 'Schematic of satrel_cmfb', so every other leaf ran extracted.

| Ratio | Input | Least (corner) | Greatest (corner) | Mismatch spread (%) | Window |
|---|---|---|---|---|---|
| code 1 / code 0 | INP | 0.2369 (tester_ss_bcs) | 0.2431 (tester_ff_wcs) | 1.45 | 0.2335 to 0.2467 |
| code 1 / code 0 | INN | 0.2369 (tester_ss_bcs) | 0.2431 (tester_ff_wcs) | 1.39 | 0.2336 to 0.2465 |
| code 2 / code 0 | INP | 0.0362 (tester_ss_bcs) | 0.0436 (tester_ff_wcs) | 5.89 | 0.0340 to 0.0462 |
| code 2 / code 0 | INN | 0.0362 (tester_ss_bcs) | 0.0436 (tester_ff_wcs) | 6.07 | 0.0340 to 0.0462 |
| code 3 / code 0 | INP | 0.0287 (tester_ss_bcs) | 0.0363 (tester_ff_wcs) | 5.43 | 0.0271 to 0.0382 |
| code 3 / code 0 | INN | 0.0287 (tester_ss_bcs) | 0.0363 (tester_ff_wcs) | 6.02 | 0.0269 to 0.0385 |
| code 3 / code 2 | INP | 0.7928 (tester_ss_bcs) | 0.8319 (tester_ff_wcs) | 0.82 | 0.7863 to 0.8387 |
| code 3 / code 2 | INN | 0.7928 (tester_ss_bcs) | 0.8319 (tester_ff_wcs) | 0.64 | 0.7877 to 0.8373 |

<!-- /tester_ratios -->

The windows span the passive corners, and the bcs passives alone take the code-0 step from 92.3 to 68.1 mV at tt transistors. A part with Rf 20% low at typical (about 74 mV, scaled from the typical step and not simulated on this channel) therefore passes, because at 27 C it cannot be told from a part with bcs passives, and such parts meet every row at the fast and slow_bcs corners. doc/defects.md judges the procedure by the defects that it must reject (make defects).

## Layout

| Block | Size | Picture |
|---|---|---|
| satrel_pair | 28.8 x 14.5 um | ![satrel_pair](satrel_pair.png) |
| satrel_fbnet | 60.3 x 62.3 um | ![satrel_fbnet](satrel_fbnet.png) |
| satrel_injsw | 5.8 x 6.2 um | ![satrel_injsw](satrel_injsw.png) |
| satrel_amp | 41.8 x 31.4 um | ![satrel_amp](satrel_amp.png) |
| satrel_cmfb | 49.6 x 69.5 um | ![satrel_cmfb](satrel_cmfb.png) |
| satrel_bias | 39.2 x 48.3 um | ![satrel_bias](satrel_bias.png) |

The pictures were drawn by layout/picture.py (`make plots` on commit 76e0ba1; satrel_amp by layout/picture.py on 80f07d4, satrel_cmfb and satrel_bias on 2f61784) from the GDS that `make layout` writes, with the kit's layer colours. Each block passes DRC and LVS in its own configuration (README, drawn blocks).

### Macro

The channel is delivered as one macro, satrel, of 122.2 x 123.8 um (15,144 um2), drawn by layout/satrel.tcl from the six leaves' own GDS. The network and the input pair sit in the west column with the amplifier above them, and the bias block and the common-mode loop in the east column. A 10.5 um channel between the columns carries the outputs, the supply trunks and the bias nets. INP and INN run side by side on TopMetal2 over the network, between VSS shields, and leave the macro on the west edge. `make layout` writes its GDS and its LEF abstract (build/lef/satrel.lef), in which every pin is the metal that reaches the macro's edge and the rest of the macro is an obstruction.

![satrel](satrel.png)

| Pin | Edge | Layer | Place (um) |
|---|---|---|---|
| INP | west | Metal4 | y = 75.03 to 75.43 |
| INN | west | Metal4 | y = 73.73 to 74.13 |
| TEST | west | Metal3 | y = 67.82 to 68.22 |
| TSEL | west | Metal3 | y = 65.20 to 65.60 |
| GAIN1 | south | TopMetal2 | x = 52.77 to 54.77 |
| GAIN0 | south | TopMetal2 | x = 57.77 to 59.77 |
| OUTN | south | Metal4 | x = 62.07 to 62.57 |
| OUTP | south | Metal4 | x = 63.27 to 63.77 |
| VDD | south | Metal5 | x = 65.37 to 66.87 |
| VSS | south | Metal5 | x = 68.37 to 69.87 |
| IBIAS | south | Metal2 | x = 80.63 to 81.03 |

The straps between the leaves add the capacitance below to each net (`make straps` on db860e8: the macro's extraction less the leaves' own on the ports that the net joins). The top level's wire loads are these values, so every channel row sees them.

| Net | Macro | Leaves' own | Straps |
|---|---|---|---|
| INP | 37.2 fF | 27.1 fF | 10.0 fF |
| INN | 36.6 fF | 27.3 fF | 9.4 fF |
| OUTP | 67.8 fF | 43.9 fF | 24.0 fF |
| OUTN | 69.2 fF | 47.6 fF | 21.6 fF |
| TRIM | 36.6 fF | 27.5 fF | 9.1 fF |
| NBIAS | 49.4 fF | 32.5 fF | 16.8 fF |
| REF | 40.8 fF | 10.4 fF | 30.4 fF |
| IINJ | 25.6 fF | 1.8 fF | 23.7 fF |
| IBIAS | 23.9 fF | 22.6 fF | 1.3 fF |
