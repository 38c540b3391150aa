# Input-noise error budget

Satrel's input noise at code 0 comes from the two 1 MOhm feedback resistors and from the voltage noise of the core, which is the input pair with its rhigh loads and PMOS trim sources. The core's noise reaches the input twice. It appears over Rf, and across the input capacitance, where it rises with frequency. Both parts carry the 1/f noise of the pair and of the trim sources. The budget bench (scripts/error_budget.tcl) evaluates the expression below from a block simulation at one corner and holds it against the per-device contributions of ngspice's .noise on the same netlist.

## Expression

Each side of the channel is treated on its own, with its Rf, its Cf and its input capacitance. Side p is INP with the INP fingers driving OUTN, and side n is INN with the INN fingers driving OUTP. A current at INN reaches the output with the same magnitude as one at INP, so both sides add in power. The input-referred current noise density is

    i_n^2 = sum over sides of  k_ff [ 4kT/R_f + e_n^2(f) ( 1/R_f^2 + (2 pi f (C_in + C_f))^2 ) ]

    e_n^2(f) = ( S_id,pair + S_id,trim + 4kT/R_L + (S_fl,pair + S_fl,trim)/f ) / g_m^2

    k_ff = ( g_m R_f / (g_m R_f - 1) )^2

- g_m is the sum over the side's two active fingers. S_id and S_fl are PSP's channel thermal noise (sid) and flicker noise at 1 Hz (sfl) at the operating point, so the model's own gamma and flicker coefficients are used. The bench checks that each device's knee frequency equals sfl/sid, which holds only for a 1/f slope, and stops otherwise.
- Every source of the core is a drain current on an output node, so it is referred to the gate by the g_m of the pair device on that node. A trim source's noise is therefore divided by the pair's g_m, not by its own.
- C_in is the bench source (the 10 pF photodiode on INP, the 10 pF capacitor on INN), the gate capacitance of the side's fingers (cgg), the network's own input capacitance and the wiring on the input. C_f is in the same sum, because the core's noise drives it as it drives C_in.
- k_ff comes from the feed-forward through Rf. Because the network feeds signal current into the output, Zt is (R_f - 1/g_m) A/(1 + A), while Rf's noise and a drain noise current reach the output as if Zt were R_f A/(1 + A) and 1/(g_m + G_o). Each term is larger by k_ff when referred to the input, 3% in power at tt and 5% at fast. A and G_o drop out of the input-referred figure.

The band is 10 Hz to 40 kHz. The white parts integrate to (f2 - f1) and (f2^3 - f1^3)/3, and the 1/f parts to ln(f2/f1) and (f2^2 - f1^2)/2.

## Against the reference expression

The differential TIA reference (Design and simulation of Differential Transimpedance Amplifier Based on 0.18 um CMOS Technology, equations 7 to 10) gives the core's output noise as the input device's channel noise, the load's thermal noise and the source follower's noise, refers it to the input by the gain, and adds it over Rf to 4kT/Rf of one feedback resistor. We map it onto Satrel as follows:

- The outputs are the load nodes, so there is no follower. Its term is replaced by the trim sources' channel noise, referred by the pair's g_m.
- The channel is fully differential, so the core and Rf terms are counted for both sides.
- Equation 10 carries 1/g_m1^2 in its second term where equation 8 has 1/(g_m1^2 R_D). We use equation 8.

The reference's expression has no input-capacitance term and no 1/f noise. The bench prints it as reference_pa (4kT/Rf and the white core over Rf, both sides, with k_ff). It gives 37.4 pA at tt against 46.4 pA from .noise. What each missing part adds here:

- The e_n 2 pi f C_in term is 17.5 pA at tt and 18.1 pA at fast (over_cin_pa). With 11.4 pF in the sum, 2 pi f (C_in + C_f) equals 1/Rf at 14 kHz and is 2.9 times 1/Rf at 40 kHz, so the capacitive part dominates the white core noise over the top of the band.
- The 1/f terms of the pair and the trim sources are 32% of the noise power at tt and 33% at fast (flicker_pct). The knee is near 100 kHz for the 3/2 um pair fingers and near 45 kHz for the trim sources, so the core's noise is flicker over most of the band. The first cut gave 39% at tt. Its trim sources were 5/2 um, and the present 7.5/3 um devices halve their 1/f power. That older netlist was not rerun here.

## Expression against .noise

Each group is the sum of its devices' .noise contributions, each divided by the gain at its frequency and integrated over the band. The groups and the rest add up to the input spectrum within 0.1%, which the bench checks. Figures are in pA rms over 10 Hz to 40 kHz.

| Term | tt, expression | tt, .noise | slow, expression | slow, .noise | fast, expression | fast, .noise |
|---|---|---|---|---|---|---|
| Rf, both sides | 36.96 | 36.88 | 29.54 | 29.48 | 48.38 | 48.28 |
| Input pair, white | 7.40 | | 6.20 | | 9.56 | |
| Input pair, 1/f | 21.96 | | 17.43 | | 31.06 | |
| Input pair | 23.17 | 23.14 | 18.50 | 18.46 | 32.49 | 32.47 |
| Trim sources, white | 7.40 | | 6.28 | | 9.02 | |
| Trim sources, 1/f | 14.24 | | 11.96 | | 17.34 | |
| Trim sources | 16.05 | 16.02 | 13.51 | 13.48 | 19.55 | 19.52 |
| rhigh loads | 1.17 | 1.19 | 0.79 | 0.79 | 1.93 | 2.08 |
| The rest | not modelled | 0.91 | not modelled | 0.51 | not modelled | 2.51 |
| Core over Rf (e_n/Rf) | 22.12 | | 15.65 | | 33.38 | |
| Core across C_in + C_f | 17.51 | | 16.75 | | 18.09 | |
| Total | 46.50 | 46.41 | 37.39 | 37.31 | 61.50 | 61.45 |
| ngspice's own inoise_total | | 46.48 | | 37.42 | | 61.50 |

The operating point behind the expression:

| Quantity, side p | tt | slow | fast |
|---|---|---|---|
| Rf (network block, 10 Hz) | 1.000 MOhm | 1.359 MOhm | 0.680 MOhm |
| Cf (network block, 10 kHz) | 1.198 pF | 1.317 pF | 1.079 pF |
| C_in | 10.15 pF | 10.16 pF | 10.16 pF |
| of which gate, network, wiring | 64, 74, 16 fF | 63, 76, 16 fF | 66, 73, 16 fF |
| g_m of the two INP fingers | 67.4 uS | 75.0 uS | 60.8 uS |
| Open-loop gain g_m/(g_ds + 1/R_L) | 18.3 | 21.2 | 14.4 |
| rhigh load | 0.821 MOhm | 1.117 MOhm | 0.557 MOhm |
| White e_n of the side | 18.9 nV/rtHz | 17.0 nV/rtHz | 20.7 nV/rtHz |

Side n agrees with side p within 2 fF and 0.1%.

Where they differ:

- Every modelled group lands within 0.3% of .noise. Without k_ff the expression read 1.3% low at tt on every group alike, which is how the feed-forward term was found.
- The loads read 2% low at tt and 7% low at fast. The expression takes their thermal noise alone, and .noise adds rhigh's 1/f noise at the load current (about 0.8 uA at tt and more at fast) and the head resistances. They stay under 2.1 pA.
- The rest is not in the expression. At fast its largest parts are the two 2 MOhm common-mode sense resistors (0.83 pA each). The tail, the error amplifier, the bias mirror, the off switches of the branches and the bench's pin resistors make the remainder. It is under 0.2% of the noise power at every corner.
- ngspice integrates its own spectrum slightly differently from the bench, 0.1% to 0.3% higher. The noise row reads ngspice's figure, 61.50 pA at fast.

## Against the plan's budget

| Item | Plan | tt | slow | fast |
|---|---|---|---|---|
| Rf of both sides | 36 pA (tt), 47 pA (fast) | 37.0 | 29.5 | 48.4 |
| Amplifier white and 1/f | 40 pA | 28.2 | 22.9 | 38.0 |
| Loads, common-mode loop, bias (.noise, loads and rest) | 15 pA | 1.5 | 0.9 | 3.2 |
| Total | 64 pA, limit 80 pA, stretch 50 pA | 46.5 | 37.4 | 61.5 |

The Rf line at fast is 1.4 pA over its plan figure, which assumed 4kT/Rf without k_ff. The amplifier line is within 2 pA of its budget at fast, and 77% of its power is e_n/Rf with Rf at 0.68 MOhm. The pair's 1/f term (31 pA at fast) is its largest part, because the drawn pair has 12 um2 per side against the plan's 40 um2. The 50 pA stretch is out of reach at fast while Rf alone gives 48 pA.

## How the bench finds its devices

The extracted netlists renumber devices, so nothing is named in advance.

- Pair fingers are the transistors of satrel_pair in $SIGNOFF_NETLIST, sorted by their gate net (INP or INN). A finger with drain and source on one net is a dummy and is left out (X4 and X5 of the drawn pair).
- Rf units are the rhigh resistors of satrel_fbnet reached from INP (or INN) through resistors alone, without passing an output. The switched branches meet the input only through their switches, so they stay out. The bench stops if the chain does not reach OUTN (or OUTP). It finds 18 units on each side.
- Loads and trim sources are read from satrel_amp, which stays schematic, by the output that each one drives.
- Rf and Cf come from the network alone, with its ports held at the channel's operating point: the admittance from each output to its input at 10 Hz (Rf) and 10 kHz (Cf). The network's input capacitance is the input admittance at 10 kHz with the output held, less Cf.
- Wiring is every capacitor on an input in the rest of the hierarchy (extracted pair and injector switches, the level wire loads).

## Runs

Every figure in this note comes from `make budget` on commit a2b9c52, 2026-12-23, which runs `signoff sim signoff/datasheet/satrel_datasheet.toml budget --corner C` for C each of tt, slow and fast. The datasheet's configuration is the channel's with the budget bench added. satrel_pair, satrel_fbnet and satrel_injsw ran as extracted from their layout, and the rest of the channel from its schematic.
