Design review
=============

The plan was reviewed before any design work by working concrete cases through it at the worst
corner. A second reading of the plan added one case (the common-mode loop and the ambient step),
and a review of the first cut added the crossings, the gain steps, the test ratio read from the
whole channel and the faults between the parts. Each case is kept here with the fix we made and
the bench or run that now covers it.

Figures come from ``signoff run`` on each configuration, run by .ci/run on a clean clone of commit
bada45e (CI wall time 176 s), except the model's row, which comes from the same run on 47be84b.
The circuit and its layout did not change between the two commits. Every row there simulates satrel_pair, satrel_fbnet and satrel_injsw
as extracted from their layout, and the rest of the channel from its SPICE netlist. A row that
names another run says so.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Trim sources run out during an ambient step
     - Fast corner, code 3, 2 uA step. The tail is fixed, so loads and trims together drop to
       6 uA. With 400 kOhm loads the loads alone take it all, the trims cut off and the
       common-mode loop opens.
     - serious
     - Loads of 750 kOhm, budgeted after the step.
     - Row trim_after_step at every corner: the weaker trim keeps 1.81 uA at fast with 2 uA of
       ambient.
   * - Common-mode loop loses its margin at codes 2 and 3
     - For common mode each output sees its input's 10.5 pF through the network, which puts a
       pole and a zero around a 100 kHz crossover at code 3 and leaves 25 to 44 degrees.
     - serious
     - The error amplifier has diode loads, so the trim gate is a low-impedance node and the
       loop needs no compensation capacitor. It crosses over at 0.5 to 1.5 MHz, above the
       pole and zero that the network makes, with 14 to 15 dB of loop gain. The plan's
       alternative, a 15 to 20 kHz crossover at code 3, is dropped (see the ambient-step row).
     - Row pm_cm at codes 0 to 3 and every corner: least 67.1 degrees (fast, code 0). At
       code 3 it is 117 (tt), 113 (slow) and 119 degrees (fast).
   * - Code-3 drop budgeted at nominal rhigh
     - The INP device's Vds is its Vgs less the network drop. At slow the drop is about 170 mV,
       and at fast transistors with high passives at 70 C it leaves about 133 mV against 120
       to 150 mV of Vdsat.
     - serious
     - The kit's Vgs at the plan's sizes was far lower than the plan assumed, so the input
       devices are 6/2 um (doc/failures/input-pair-vgs.rst). The code-3 network is now
       45.5 kOhm (see the crossing row below).
     - Row saturation: with 2 uA at code 3 the INP devices keep 164 mV at slow, 58 mV at fast
       and 31 mV at fast_wcs (per-device margins in the headroom logs).
   * - Test-ratio budget too thin for fixed samples that must all pass
     - 1% systematic and 1.5% sigma fail a 30-sample set 11% of the time. The 100 MOhm beside
       the IBIAS sink adds up to 0.9% if the ratio uses the programmed 1 uA.
     - moderate
     - Strong-inversion 1.5/15 um units, ten against one, with a self-biased cascode. The
       inject bench divides by the current measured at the pin.
     - Row test_ratio, 30 samples at each corner: -0.87 to +2.93 %. The systematic part at
       fast is 1.9%, above the plan's 0.5% (see the in-channel row). make mc runs 300 samples
       (doc/mismatch.md).
   * - Saturation and switch figures could not be read on extracted cells
     - Extracted netlists renumber devices, and with no ambient the switch carries no current.
     - moderate
     - The headroom command bench finds the transistors in the netlist that signoff hands over.
       Switch resistance comes from small-signal runs at no ambient and at 2 uA, through the
       branch nodes, which the network's layout labels (b333p, b56p, b333n, b56n).
     - Rows saturation and switch_ratio on the extracted core: largest switch 2.42% of the
       56 kOhm branch, at slow_bcs.
   * - gm and open-loop gain stated too high
     - A 4 uA device gives about 100 uS at 70 C, so the loaded gain is about 18 at code 0.
     - minor
     - No change. The extracted INP devices give 64 to 68 uS (row pair_gm), and the loop
       bench's low-frequency loop gain is 21.8 to 25.8 dB (12 to 19) over the corners.
     - Rows zt_max and gain_range: 115.8 to 122.1 dBOhm at code 0, and 28.8 to 33.1 dB of
       range.
   * - Start-up budget too short for a slow common-mode loop
     - A 15 to 20 kHz loop takes about 60 us after the supply ramp.
     - minor
     - The wide loop removes the cause.
     - Row startup: 30.1 us at slow.
   * - A slow common-mode loop lets an ambient step push the amplifier out of saturation
     - Slow corner, code 3, 0 to 2 uA. Each trim must shed 1 uA and only the loop can make it.
       With a 17 kHz crossover the common mode peaks about 0.2 V high, past the trims' margin,
       and a falling step takes the tail's headroom instead. A bench of operating points alone
       does not see it.
     - serious
     - The wide, low-gain loop above absorbs 1 uA per side. The headroom bench follows every
       amplifier transistor through a rising and a falling step (1 us edges) and reports the
       least margin anywhere in the run.
     - Row saturation_step of our own configuration, at every corner. At slow, code 3, the
       trim sources keep 147 mV (XTP) and 202 mV (XTN) at their least through the step, and the
       tail 212 mV. The least margin through the step is within 0.03 mV of the settled one at
       every corner (27.78 against 27.81 mV at fast_wcs).

First cut
---------

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - INP device out of saturation at the low-supply crossing
     - fast_wcs (ff, 1.08 V, 70 C, wcs passives), code 3, 2 uA: -2.66 mV on the schematic of
       798616d. Vds is Vgs less the network drop, and the drop does not depend on the common
       mode.
     - serious
     - The GAIN1 branch is one 55.6 kOhm rhigh unit, so code 3 is 45.5 kOhm nominal and drops
       about 83 mV with 2 uA at fast_wcs instead of 117 mV. Every branch is a chain of the same
       0.5/17.06 um unit (18, 6 and 1 units), so the ratios also hold in the drawn array. The
       input device and the REF cascodes are unchanged (doc/failures/crossing-saturation.rst).
     - Rows saturation and saturation_step at fast_wcs: the INP devices keep 30.7 mV with
       2 uA, on the extracted pair. The least margin there is 27.8 mV, in the tail mirror's
       diode (XTD), which does not depend on the ambient.
   * - Gain steps set by gm as well as by the ratios
     - The load nodes are the outputs, so the network feeds signal current forward and Zt is
       close to (Rnet - 1/gm) A/(1 + A). At code 3 Zt is 29.1 kOhm at tt against the 45.5 kOhm
       network, 46.5 kOhm at slow and 13.6 kOhm at fast (ac bench logs).
     - moderate
     - We keep the 8 uA tail and the 6/2 um pair. With 1/gm near 15 kOhm, a code-3 step
       within 10% of its ratio at fast needs 1/gm under 3 kOhm, about 330 uS per device. That
       is five times today's gm and at least 16 uA per side in weak inversion, which is more
       than the 14 uW left under the 30 uW limit. Spending those 14 uW would lift code 3 at
       fast from 0.44 to an estimated 0.7 of its ratio, and would take headroom from the trim sources.
       The smaller code-3 network of the crossing row widens the gap (it was 0.58 at fast).
       The datasheet gives each code's Zt at every corner and its distance from the ratio.
     - Rows zt_max and gain_range; the tester's window comes from the measured steps (make
       testmode).
   * - Noise share of the amplifier
     - Per-device .noise at tt on 798616d: the two Rf 56% of the noise power, the trim sources
       22% (mostly 1/f in 5/2 um devices), the input pair 22%.
     - minor
     - The trim sources are 7.5/3 um (five 1.5/3 um units) and the common-mode diodes follow
       at the same L. A 40 um2 device was tried first and took pm_cm at fast, code 0 down to
       56.8 degrees (signoff sim cmloop at fast, outside CI), so the area stops at 22 um2.
     - Row noise: 61.5 pA at fast. With the 5/2 um trim sources it was 64.6 pA (signoff sim
       noise at fast outside CI, schematic, with the new network). The pair's 12 um2 per side
       is now fixed by its layout.
   * - Test ratio read with ideal sources holding INP and the outputs
     - The inject bench replaced the transimpedance loop with controlled sources, so the test
       path as a tester uses it was never simulated.
     - moderate
     - The inject bench runs the whole channel at code 0. TEST rises, then a known 100 nA
       pulse follows in the same sample, and the ratio of the two differential steps times
       100 nA is held against one tenth of the current measured at the IBIAS pin. The leakage
       bench still holds INP at the common mode, because leakage is a current into a held node.
     - Row test_ratio, 30 samples: mean and sigma 0.62 and 0.61% (tt), 0.58 and 0.65% (slow),
       1.86 and 0.59% (fast); worst 2.93% (fast, sample 21). make mc on bada45e, 300 samples
       at each corner: all 900 inside, worst 3.55% (fast, sample 149), sigma 0.63 to 0.68%
       (doc/mismatch.md).
   * - Extracted pair's dummies would fail the saturation rows
     - A shorted dummy has Vds = 0 and a positive Vdsat.
     - serious
     - The headroom bench leaves out any device whose drain and source are one net, and stops
       unless it finds as many active amplifier transistors as the schematic has (31). Every
       dummy is drawn with all of its terminals on VSS, so LVS drops it.
     - Headroom tests with rail-tied, shorted and open dummies; 31 devices found at every
       corner on the extracted pair.
   * - Planted faults in a drawn block change nothing that is simulated
     - Once a block is drawn, its rows simulate the extraction of the unchanged layout.
     - serious
     - The circuit fault exchanges the error amplifier's inputs in satrel_cmfb, which stays
       schematic. The layout fault puts a pair finger's gate on INN in the layout script and
       rebuilds with make layout.
     - Faults check: saturation fails on the cmfb fault, LVS fails on the layout fault.
   * - A model fitted to the channel's own AC meets model_bw by construction
     - Fit two poles to the whole channel's response and compare the fit with the same
       response.
     - serious
     - The model bench takes every parameter from block runs at its own corner (the broken
       loop for Gm and Yo, satrel_fbnet alone for each network, .noise of the amplifier, a DC
       sweep for the compression), closes the loop itself with the bench's loads, and compares
       its bandwidth with the whole channel, which it simulates itself
       (doc/failures/model-fit.rst).
     - Row model_bw at every corner, in the CI run of 47be84b: worst 2.27% (fast_wcs), against
       15%. The tail fault moves the model (Zt at code 0 from 928 to 824 kOhm at
       tt, from the model bench's block runs on a patched copy of faf259f).
   * - CI would not build what the drawn rows need
     - make test ran only the models configuration, with no layout drawn.
     - moderate
     - make test draws the layout first and runs signoff on every configuration in signoff/.
     - .ci/run on a clean clone.
   * - A tail-tracking headroom element makes the crossing worse
     - Lowering the tail node lowers Vgs through body effect, 10 to 35 mV less margin.
     - moderate
     - Not used. The crossing is mended by the network alone.
     - saturation at fast_wcs.

Production test and model
-------------------------

The built channel was read again against its use on a tester and in a system model. These
cases come from runs on that tree and from the plan's later review. Figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The test-ratio bench read the channel's compression
     - The 100 nA reference pulse rode on the 100 nA test current, 201 nA at code 0 against a
       code-0 ambient limit of 0.168 uA at fast. The bench printed +1.67% at fast where a sense
       source at the injector's INP switch read -0.09% (doc/failures/inject-stacked-currents.rst).
     - serious
     - Both steps are taken from the resting output with TEST low, and the pulse follows once
       TEST has fallen, so no two currents are stacked. Row test_ratio_direct reads the current
       where it enters the input, and row test_ratio_source reads the injector cascode in the
       channel's own sample.
     - Rows test_ratio, test_ratio_inn, test_ratio_source and test_ratio_direct, 30 samples at
       tt, slow and fast. make mc: all 900 samples of each row inside +-5%, worst 1.91% (slow, INN), means -0.05 to -0.18%, sigma 0.58 to 0.67%; the in-channel and cascode readings of one sample agree within 0.11% (doc/mismatch.md, make mc on 4c842c8).
   * - A larger Rf, the test current or the function pulse could push the INP device into
       triode at code 0 unseen
     - At code 0 the INP device keeps Vgs - Vdsat - I Rf, and 0.101 uA is 91% of the code-0
       ambient limit at fast_wcs (0.111 uA).
     - serious
     - Rf stays 1 MOhm. The headroom bench runs code 0 with TEST high and the dark current and
       reads the INP devices' margin once settled.
     - Row test_headroom at every corner (CI run of a12311d): 91.4 mV at tt, 138.9 at slow, 37.9 at
       fast, 175.1 at slow_bcs and 5.85 mV at fast_wcs, thinner than the 11 mV estimated by hand.
   * - The test reached only the INP half of the channel
     - At DC no current flows in the INN network, so a GAIN1 switch on the INN side held closed
       at code 0 left the code-0 step at 93.23 against 93.24 mV (tt).
     - serious
     - Pin TSEL steers the test current into INN through a third switch, a copy of the INP
       switch in the same IINJ well, decoded from TEST and TSEL by one inverter and two NAND
       gates in satrel_injsw. TEST low sends the current to REF whatever TSEL is.
     - Rows leakage_inn (channel) and injsw_leakage_inn (block), test_ratio_inn; DRC and LVS of
       satrel_injsw; the defect table (doc/defects.md), where 7 of the 15 defects escape
       the INP checks alone.
   * - The tester's windows spanned the five corners of the specification
     - A tester runs at one temperature and supply, but the windows ran over -10 to 70 C and
       1.08 to 1.32 V, and the code-2 and code-3 windows overlapped (1.75 to 5.81 and 1.3 to
       4.82 mV).
     - serious
     - Windows at 27 C and 1.2 V over tt, ss and ff transistors with typical, wcs and bcs
       passives, widened by the worst ratio error of make mc. Ratio checks on the same part
       (codes 1 to 3 against code 0, code 3 against code 2) separate codes 2 and 3. A part with
       Rf 20% low at typical still passes, because at 27 C it reads as a part with bcs passives
       (datasheet, tester's procedure).
     - make tester and make defects: all 15 defects rejected, and 30 of 30 mismatch samples at tester_tt pass (make tester and make defects on 46d3f9b, with the mismatch record of 4c842c8).
   * - The model's swing came from a drive that no photodiode makes
     - A symmetric drive split the network drop over both input devices. At fast, code 1, 2 uA
       into INP the transistors gave 216 mV and 33 kOhm small-signal, the model 278 mV and
       132 kOhm, and the PPG record ran code 1 past its ambient limit
       (doc/failures/model-swing-drive.rst).
     - serious
     - The swing is fitted from a DC sweep of current into INP alone, on the amplifier and
       network blocks, up to each code's ambient limit. The PPG record picks the highest code
       whose limit holds its largest current.
     - Rows model_ambient_dc and model_ambient_zt at every code and corner: worst 0.061% and
       0.049%, both at slow_bcs (CI run of a12311d). The fit and the check both run the four blocks
       at DC, so these rows hold the fit and the model's equations rather than an independent
       circuit.
       ppg_record is met at every corner at code 2: 0.09% (slow) to 0.62% (fast), against 1.29 to
       5.31% before (CI runs of a12311d and 47be84b).
   * - The model's span ended where the pair's Vgs is used up
     - The 0.33 V at tt, code 0 is reached only in triode; the code-0 limit is 0.206 uA.
     - moderate
     - The fit ends at the first current at which any amplifier transistor leaves saturation,
       found as the ambient_limit bench finds it: 0.2047 against 0.2056 uA at tt, code 0, and
       5.028 against 5.030 uA at code 3 (signoff sim model and ambient_limit at tt, c8065b1).
     - The model rows above.
   * - A new user's first command failed on a fresh clone
     - make sim and make testmode did not build the layout and stopped on a missing GDS.
     - moderate
     - Both build the layout first, and make testmode fails when the bench prints no step.
     - On a fresh clone of c20a232 with an empty HOME: make testmode CODE=2 TSEL=1 printed
       -3.5986 mV, and make sim CORNER=slow ran every bench and ended with exit 0.

Stretch rows and the tail current
---------------------------------

The plan's revision for the stretch rows and its review (findings 20 to 23) were taken into the
channel together. The candidates were compared with ``signoff sim --schematic`` at every corner,
and the chosen channel was then run whole with the drawn blocks extracted. "Before" figures come
from the clean-clone CI run of 36dd0f7 (the channel of a12311d) unless a line names another run;
"after" figures from the clean-clone CI run of 6800edb (CI wall time 335 s), whose circuit and
layout are those of the final commit.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Bandwidth set by Cf misses the stretch at slow and fast_wcs
     - The code-0 loop is overdamped (111 to 115 degrees), so Cf sets the pole: 65.4 kHz at slow
       and 73.7 kHz at fast_wcs against 80 kHz, with 1.2 pF.
     - moderate
     - Cf is 0.75 pF (22.3 um square cmim on each side) and Rf stays 1 MOhm. On the schematic
       0.8, 0.75 and 0.7 pF gave 87.4, 91.0 and 95.4 kHz at slow, as the plan's two-node model
       predicted (87 and 95 kHz). satrel_fbnet is redrawn: 60.3 x 62.3 um, no DRC violation,
       LVS match.
     - Row bw_stretch at every code and corner: worst 85.5 kHz (slow, code 0), 91.6 kHz at
       fast_wcs, 110.3 kHz at tt. It has left signoff/pending.
   * - The common-mode loop with a smaller Cf was not settled by hand
     - Each output sees its input's 10.5 pF through the network, so Cf moves the loop's pole
       and zero.
     - moderate
     - Read, not estimated: with Cf alone changed pm_cm fell from 67.0 to 65.3 degrees (fast,
       code 0, schematic). Trim units of 6 um length cost about 10 degrees more, so they are
       4.5 um long.
     - Row pm_cm: least 63.6 degrees (slow_bcs, code 0), against 67.1 before. pm_tia least
       81.6 degrees (slow, code 2), against 83.3.
   * - Core 1/f noise at fast
     - 61.5 pA at fast, of which the pair's 1/f is 31.1 pA (12 um2 per side) and the trim
       sources' 1/f 17.3 pA (make budget on a2b9c52).
     - moderate
     - The pair's fingers are 3.6/3.3 um, twice the area. At the plan's same W/L (4.2/2.8 um)
       the longer device's lower threshold took the code-0 test margin to -4.3 mV
       (doc/failures/pair-area-threshold.rst), so W/L is 1.09. The trim sources are five
       2.25/4.5 um units, 2.25 times the area.
     - Row noise: 55.5 pA at fast, 42.4 at tt, 34.1 at slow, 42.9 at fast_wcs and 44.2 at
       slow_bcs (before 61.5, 46.5, 37.4, 47.0 and 48.8). The pair's 1/f is 22.8 pA at fast and
       the trims' 9.8 pA (make budget on 5f28565).
   * - The noise stretch at fast is bounded by Rf
     - The two 0.68 MOhm feedback resistors give 48.2 pA at fast, which leaves 13.3 pA under
       50 pA for the core.
     - minor
     - Left open as out of reach by analysis. The core's noise across the input capacitance
       alone is 13.5 pA at fast, and halving the core's noise would take about seven times the
       tail current (error budget, against the plan's budget).
     - signoff/pending lists noise_stretch at fast with 55.5 pA and this arithmetic. The other
       four corners are under 50 pA.
   * - Twice the gm does not fit in 30 uW, and the Vgs rise eats the headroom at slow (finding
       21)
     - The replica lifts the common mode with the pair's Vgs, which takes the margin of the
       error amplifier's TRIM-side input and of the injector cascode at slow.
     - serious
     - The tail is 12 uA (twelve 4/2 um units): the pair's gm rises 1.17 times at tt (39.3
       against 33.7 uS a finger). The loads are six network units (333 kOhm), so each carries
       1.86 uA at tt and the trim 4.12 uA: the loads take about half of the 2 uA added to each
       side. The error amplifier's tail is 3 uA, so a trim reaches 7.5 uA
       (doc/failures/error-amplifier-range.rst), and its input devices are 2/2 um, whose
       larger Vgs keeps the TRIM-side device in saturation. The replica is 1.2/3.3 um, at the
       fingers' density and L, on 180 kOhm. The tail units are 2 um long because 1 um units let
       the code-2 Zt move 1.06% with the ambient step of the PPG record
       (doc/failures/tail-length-ppg.rst). A 16 uA tail with 375 kOhm loads was tried and left
       the tail in triode at fast_wcs and the common-mode loop with no unity crossing.
     - The decision record below; rows power, saturation, test_headroom, trim_after_step,
       test_ratio at slow, ppg_record.
   * - Two budget lines were checked at the wrong corner (finding 23)
     - The code-3 drop was set against Vgs at slow, and the switch against the nominal unit.
     - minor
     - The rows already run at every corner. The code-3 drop is read at fast_wcs, where the INP
       devices keep 41.2 mV with 2 uA (30.7 mV before), and the switch at slow_bcs against the
       unit at -10 C.
     - Rows saturation_step (least 31.3 mV, now in the bias units at fast) and switch_ratio
       (2.42% at slow_bcs, against 2.42% before).

Decision record: the tail current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Before (8 uA tail)
     - After (12 uA tail)
   * - Power at tt (row power)
     - 16.07 uW
     - 21.74 uW, 28% under the 30 uW limit
   * - Code-0 margin of the INP devices with TEST high, fast_wcs (row test_headroom)
     - 5.85 mV
     - 18.57 mV
   * - Same, at tt, slow, fast and slow_bcs
     - 91.4, 138.9, 37.9 and 175.1 mV
     - 100.5, 138.9, 58.5 and 179.8 mV
   * - Injector cascode (XM13) Vds - Vdsat at slow, TEST low
     - 28.6 mV
     - 32.3 mV
   * - Error amplifier TRIM-side input (XER) Vds - Vdsat at slow
     - 32.3 mV
     - 32.7 mV
   * - Weaker trim source Vds - Vdsat through the 2 uA step, slow
     - 146.8 mV
     - 137.2 mV
   * - Weaker trim source current with 2 uA of ambient, fast (row trim_after_step)
     - 1.81 uA
     - 1.97 uA
   * - Tail Vds - Vdsat at fast
     - 51.2 mV
     - 69.8 mV
   * - Code 2 and code 3 step less their ratio, tt
     - -2.65 and -3.21 dB
     - -2.20 and -2.65 dB
   * - Same, slow / fast / fast_wcs / slow_bcs, code 3
     - -1.93 / -6.25 / -2.96 / -3.86 dB
     - -1.63 / -4.92 / -2.54 / -3.02 dB
   * - Zt change from -10 to 70 C at tt, code 0 and code 3 (make datasheet on 4c842c8, then on 3d7c174)
     - -18.6% and -33.2%
     - -19.0% and -30.9%
   * - Zt at code 0, least over the corners (row zt_max)
     - 115.77 dBOhm (fast)
     - 115.61 dBOhm (fast)

The margins come from the headroom bench's per-device figures in the logs of those runs. The
open-loop gain falls from 14.4 to 10.6 at fast (error budget), because the 333 kOhm loads are
smaller than the 750 kOhm ones, so code 0 loses 0.16 dB at fast while codes 2 and 3 gain from the
larger gm. The mismatch record (doc/mismatch.md, make mc on 2aaaf4e) keeps every one of 900
samples per reading inside +-5%, worst 2.03% (slow, INN).

Six leaves at the top level
---------------------------

The plan's revision 3 draws the whole channel. Its review (findings 24 to 27) turned on one
choice, and we took its fix: the channel's configuration keeps listing the leaves, and no drawn
cell holds another. All six leaves are now drawn and simulated as extracted in every channel
row, and the macro that places them is signed off flat in its own configuration (below).

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The loop benches could not break a flat macro (finding 24)
     - With only a flat top listed, loop.sp and cmloop.sp would find no satrel_amp, satrel_cmfb,
       satrel_fbnet or satrel_bias to wire.
     - serious
     - satrel_amp gives up satrel_pair and satrel_bias gives up satrel_injsw. The top level
       places the six leaves, and the channel's configuration lists all six. The loop benches
       wire the pair, the amplifier, the common-mode loop, the network, the bias and the
       injector switches themselves.
     - Rows pm_tia and pm_cm at every code and corner.
   * - The model's block runs would miss the blocks (finding 25)
     - The model bench wires blocks in ten decks per corner.
     - serious
     - As above: its decks wire the six leaves, and its command bench lists all six cells.
     - Rows model_bw, model_ambient_dc and model_ambient_zt, with all six leaves extracted.
   * - The headroom search would find nothing in a flat netlist (finding 26)
     - It keeps transistors by their parent block and probed the trim sources by name.
     - serious
     - The trim sources are found by their nets (gate on TRIM, drain or source on an output),
       and the device count compares fingers, because an extracted cell gives a device per
       finger where the schematic gives one device with ng fingers (99 fingers in 31 devices).
     - Rows saturation, saturation_step, trim_after_step and test_headroom; the script tests
       trims-by-nets, trims-missing and fingers-per-device.
   * - The leak row would lose its terminal (finding 27)
     - In a flat macro the injector switch's INP terminal merges into INP.
     - serious
     - The leak bench wires satrel_injsw beside satrel_bias and reads the current into its own
       INP and INN.
     - Rows leakage and leakage_inn.
   * - A drawn block's SPICE patch reaches nothing simulated
     - Once a block is drawn, a fault patched into its schematic alone is not extracted.
     - moderate
     - The tail fault is a slip in satrel_amp's layout script and schematic together (two of
       twelve tail fingers reach TAIL), and the swapped error-amplifier inputs are a slip in
       satrel_cmfb's layout script and schematic together. The fault's copy rebuilds the layout
       with make layout.
     - The faults check: tail_two_units and cmfb_inputs_swapped, both caught by row saturation.

The macro
~~~~~~~~~

layout/satrel.tcl places the six leaves from their own GDS and draws the straps at fixed
places, with no router. Each leaf's size and port places are read from its GDS, so the
redrawn satrel_bias (48.3 um tall, its copies as twenty units) dropped in with two changes to
the straps: each strap now starts on the metal of the port's own label. The macro is
122.2 x 123.8 um (15,144 um2 against the plan's 14,400 um2). Its LVS schematic is the top level
without the wire loads, which LVS would count as ideal elements, and make writes it into
build/macro.

- The straps add 10.0 fF to INP and 9.4 fF to INN, 24.0 and 21.6 fF to OUTP and OUTN, and
  30.4 fF to REF, whose strap crosses the bias block on TopMetal1 (make straps on db860e8).
  These are now the top level's wire loads, in place of the estimates, and IINJ got one
  (23.7 fF).
- In the clean-clone CI run of a827a39, the flat macro passed DRC, LVS and the LEF check, and
  met Zt at code 0 (worst 115.61 dBOhm at fast), the bandwidth at every code (worst 85.6 kHz at
  slow, code 0) and the noise (worst 55.50 pA at fast). The channel's own rows, with the six
  leaves extracted and the straps as wire loads, agree with these within 0.03% in the same run
  (115.61 dBOhm, 85.578 kHz and 55.502 pA).
- The first cut of the macro was not tied to its leaves everywhere: labels that Magic stretches
  over their shape, and vias off the 5 nm grid, left opens that DRC could not see
  (doc/failures/macro-straps.rst).

Planted faults
--------------

Four faults are planted in copies of the project by the faults check, each a patch in
tests/faults. Their figures come from the faults check of the clean-clone CI run of a827a39.

- pair_gate_on_inn: a slip in the pair's layout script puts one INP finger's gate on INN, and
  LVS of satrel_pair refuses it.
- cmfb_inputs_swapped: the error amplifier's two inputs are exchanged in satrel_cmfb's layout
  script and schematic alike, so LVS still matches, and the fault's copy rebuilds the layout.
  The common-mode loop turns positive and the saturation row fails at every corner (worst
  -207.2 mV at fast).
- tail_two_units: all but two of the twelve tail fingers have their drains on VSS, in satrel_amp's
  layout script and its schematic alike, rebuilt with make layout. The saturation row fails at
  every corner (worst -236.1 mV at slow, in the common-mode error amplifier). It replaces
  tail_one_unit, a patch to satrel_amp's schematic alone, which reaches nothing simulated once
  the block is drawn.
- model_damping_inverted: the model's code-0 damping term multiplies by q0 where it must divide.
  No circuit fault moves a figure of the model without moving the transistors' figure with it,
  because the model is fitted from the same blocks, and tail_two_units stops the model bench on
  a transistor out of saturation. A slip in the model's own equations does move it: the
  code-0 pole pair is far less damped than the fitted one, and model_bw fails at every corner
  (289.5 to 374.7%, worst at slow).
