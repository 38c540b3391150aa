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

The reference's expression has no input-capacitance term and no 1/f noise. The bench prints it as reference_pa (4kT/Rf and the white core over Rf, both sides, with k_ff). It gives 37.2 pA at tt against 42.3 pA from .noise. What each missing part adds here:

- The e_n 2 pi f C_in term is 13.2 pA at tt and 13.5 pA at fast (over_cin_pa). With 11.0 pF in the sum, 2 pi f (C_in + C_f) equals 1/Rf at 14.5 kHz and is 2.8 times 1/Rf at 40 kHz, so the capacitive part dominates the white core noise over the top of the band.
- The 1/f terms of the pair and the trim sources are 19.2% of the noise power at tt and 20.0% at fast (flicker_pct). The knee is near 66 kHz (tt) and 58 kHz (fast) for the 3.6/3.3 um pair fingers and near 23 and 15 kHz for the 2.25/4.5 um trim units, so the pair's noise is still flicker over most of the band. Before the stretch-row change (3/2 um fingers, 1.5/3 um trim units, 8 uA tail) the share was 32% at tt and 33% at fast, with knees near 100 and 45 kHz (make budget on a2b9c52); the first cut, with 5/2 um trim sources, gave 39% at tt.

## Expression against .noise

Each group is the sum of its devices' .noise contributions, each divided by the gain at its frequency and integrated over the band. The groups and the rest add up to the input spectrum within 0.1%, which the bench checks. Figures are in pA rms over 10 Hz to 40 kHz.

| Term | tt, expression | tt, .noise | slow, expression | slow, .noise | fast, expression | fast, .noise |
|---|---|---|---|---|---|---|
| Rf, both sides | 36.88 | 36.80 | 29.50 | 29.43 | 48.20 | 48.09 |
| Input pair, white | 6.76 | | 5.64 | | 8.77 | |
| Input pair, 1/f | 16.09 | | 12.73 | | 22.76 | |
| Input pair | 17.45 | 17.42 | 13.93 | 13.89 | 24.39 | 24.39 |
| Trim sources, white | 6.60 | | 5.75 | | 7.53 | |
| Trim sources, 1/f | 9.28 | | 8.20 | | 9.80 | |
| Trim sources | 11.39 | 11.36 | 10.01 | 9.98 | 12.35 | 12.33 |
| rhigh loads | 1.53 | 1.74 | 1.04 | 1.08 | 2.52 | 3.39 |
| The rest | not modelled | 0.81 | not modelled | 0.44 | not modelled | 2.32 |
| Core over Rf (e_n/Rf) | 16.19 | | 11.61 | | 23.92 | |
| Core across C_in + C_f | 13.21 | | 12.67 | | 13.48 | |
| Total | 42.38 | 42.31 | 34.14 | 34.07 | 55.47 | 55.47 |
| ngspice's own inoise_total | | 42.36 | | 34.13 | | 55.50 |

The operating point behind the expression:

| Quantity, side p | tt | slow | fast |
|---|---|---|---|
| Rf (network block, 10 Hz) | 1.000 MOhm | 1.359 MOhm | 0.680 MOhm |
| Cf (network block, 10 kHz) | 0.750 pF | 0.824 pF | 0.675 pF |
| C_in | 10.24 pF | 10.24 pF | 10.25 pF |
| of which gate, network, wiring | 150, 74, 19 fF | 147, 75, 19 fF | 155, 72, 19 fF |
| g_m of the two INP fingers | 78.6 uS | 86.7 uS | 71.6 uS |
| Open-loop gain g_m/(g_ds + 1/R_L) | 14.6 | 18.2 | 10.6 |
| rhigh load (six units) | 0.333 MOhm | 0.453 MOhm | 0.227 MOhm |
| White e_n of the side | 17.5 nV/rtHz | 16.0 nV/rtHz | 18.5 nV/rtHz |

Side n agrees with side p within 2 fF and 0.1%.

Where they differ:

- Every modelled group lands within 0.3% of .noise. Without k_ff the expression read 1.3% low at tt on every group alike, which is how the feed-forward term was found.
- The loads read 12% low at tt and 26% low at fast. The expression takes the thermal noise of the six units alone, and .noise adds rhigh's 1/f noise at the load current (1.86 uA at tt, more at fast) and the head resistances. They stay under 3.4 pA, 0.4% of the noise power at fast.
- The rest is not in the expression. At fast its largest parts are the two 2 MOhm common-mode sense resistors (0.83 pA each). The tail, the error amplifier, the bias mirror, the off switches of the branches and the bench's pin resistors make the remainder. It is under 0.2% of the noise power at every corner (2.32 pA at fast).
- ngspice integrates its own spectrum slightly differently from the bench, 0.05% to 0.2% higher. The noise row reads ngspice's figure, 55.50 pA at fast.

## Against the plan's budget

| Item | Plan | tt | slow | fast |
|---|---|---|---|---|
| Rf of both sides | 36 pA (tt), 47 pA (fast) | 36.9 | 29.5 | 48.2 |
| Amplifier white and 1/f | 40 pA | 20.9 | 17.2 | 27.5 |
| Loads, common-mode loop, bias (.noise, loads and rest) | 15 pA | 1.9 | 1.2 | 4.1 |
| Total | 64 pA, limit 80 pA, stretch 50 pA | 42.4 | 34.1 | 55.5 |

Before the stretch-row change the amplifier line was 28.2, 22.9 and 38.0 pA and the total 46.5, 37.4 and 61.5 pA (make budget on a2b9c52). The pair of twice the area, the 12 uA tail and the longer trim units take 10.5 pA off the amplifier at fast.

The Rf line at fast is 1.2 pA over its plan figure, which assumed 4kT/Rf without k_ff. The amplifier line is 12.5 pA inside its budget at fast, and 76% of its power is e_n/Rf with Rf at 0.68 MOhm. The pair's 1/f term (22.8 pA at fast) is still its largest part, with 23.8 um2 per side against the plan's 40 um2.

The 50 pA stretch is out of reach at fast. Rf alone gives 48.2 pA there, which leaves sqrt(50^2 - 48.2^2) = 13.3 pA for everything else. The core's noise across C_in + C_f alone is 13.5 pA (a white e_n of 18.5 nV/rtHz on 10.9 pF, with its 1/f part), so even a core with no e_n/Rf term would miss. The whole amplifier line would have to fall from 27.5 to under 13.3 pA, 2.1 times in amplitude and 4.3 times in power. Its white part falls with 1/g_m, so that needs about 4.3 times the pair's g_m (with four times the gate area for the 1/f part), and in moderate inversion, where g_m grows about as I^0.75, some seven times the 12 uA tail, far over the 30 uW limit at tt. The other four corners are under 50 pA (the noise row).

## How the bench finds its devices

The extracted netlists renumber devices, so nothing is named in advance.

- Pair fingers are the transistors of satrel_pair in $SIGNOFF_NETLIST, sorted by their gate net (INP or INN). A finger with drain and source on one net is a dummy and is left out (X4 and X5 of the drawn pair).
- Rf units are the rhigh resistors of satrel_fbnet reached from INP (or INN) through resistors alone, without passing an output. The switched branches meet the input only through their switches, so they stay out. The bench stops if the chain does not reach OUTN (or OUTP). It finds 18 units on each side.
- Loads are the chains of rhigh units from each output to VDD in satrel_amp, and the trim sources are its PMOS devices on each output. satrel_amp stays schematic.
- Rf and Cf come from the network alone, with its ports held at the channel's operating point: the admittance from each output to its input at 10 Hz (Rf) and 10 kHz (Cf). The network's input capacitance is the input admittance at 10 kHz with the output held, less Cf.
- Wiring is every capacitor on an input in the rest of the hierarchy (extracted pair and injector switches, the level wire loads).

## Runs

Every figure in this note comes from `make budget` on commit 5f28565, 2026-12-23, unless it names another run, which runs `signoff sim signoff/datasheet/satrel_datasheet.toml budget --corner C` for C each of tt, slow and fast. The datasheet's configuration is the channel's with the budget bench added. satrel_pair, satrel_fbnet and satrel_injsw ran as extracted from their layout, and the rest of the channel from its schematic.
