Design review
=============

The plan was reviewed before any design work by working concrete cases through it at the worst
corner, and a second reading of the plan added one more case (the last row below). Each case is
kept here with the fix we made and the bench or run that now covers it. Figures come from
``signoff run signoff/satrel.toml`` run by .ci/run on a clean clone of commit 4e0cf40, on the
schematic netlists, unless the row names another run.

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
     - Row trim_after_step (headroom bench) at every corner: the weaker trim keeps 1.84 uA at
       fast with 2 uA of ambient.
   * - Common-mode loop loses its margin at codes 2 and 3
     - For common mode each output sees its input's 10.5 pF through the network, which puts a
       pole and a zero around a 100 kHz crossover at code 3 and leaves 25 to 44 degrees.
     - serious
     - The error amplifier has diode loads, so the trim gate is a low-impedance node and the
       loop needs no compensation capacitor. It crosses over at 0.7 to 1.5 MHz, above the
       pole and zero that the network makes, with 14 to 15 dB of loop gain. The plan's
       alternative, a 15 to 20 kHz crossover at code 3, is dropped (see the last row).
     - Row pm_cm at codes 0 to 3 and every corner: least 76.5 degrees (fast, code 0). At
       code 3 it is 113 (tt), 108 (slow) and 124 degrees (fast).
   * - Code-3 drop budgeted at nominal rhigh
     - The INP device's Vds is its Vgs less the network drop. At slow the drop is about 170 mV,
       and at fast transistors with high passives at 70 C it leaves about 133 mV against 120
       to 150 mV of Vdsat.
     - serious
     - Code-3 network of 61.6 kOhm and 2 kOhm switches, as planned. The kit's Vgs at the
       plan's sizes was far lower than the plan assumed, so the input devices were resized to
       6/2 um for a Vgs near 0.33 V (doc/failures/input-pair-vgs.rst).
     - Row saturation: with 2 uA at code 3 the INP device keeps 124 mV at slow and 38 mV at
       fast (per-device margins in the headroom logs of that run). At the crossing (ff, 1.32 V, 70 C, wcs passives), run
       outside CI from a scratch configuration, it is 1.3 mV out of saturation, so that case
       is listed in signoff/pending.
   * - Test-ratio budget too thin for fixed samples that must all pass
     - 1% systematic and 1.5% sigma fail a 30-sample set 11% of the time. The 100 MOhm beside
       the IBIAS sink adds up to 0.9% if the ratio uses the programmed 1 uA.
     - moderate
     - Strong-inversion 1.5/15 um units, ten against one, with a self-biased cascode. The
       inject bench divides by the current measured at the pin.
     - Row test_ratio, 30 samples at each corner: -0.96 to +1.59 %. The 300-sample make mc is
       not built yet and is listed.
   * - Saturation and switch figures could not be read on extracted cells
     - Extracted netlists renumber devices, and with no ambient the switch carries no current.
     - moderate
     - The headroom command bench finds the transistors in the netlist that signoff hands over.
       Switch resistance comes from small-signal runs at no ambient and at 2 uA, through the
       labelled branch nodes.
     - Rows saturation and switch_ratio (largest switch 0.69% of the 82 kOhm branch, at slow).
       The extracted netlists come with the layout, which is not built yet.
   * - gm and open-loop gain stated too high
     - A 4 uA device gives about 100 uS at 70 C, so the loaded gain is about 18 at code 0.
     - minor
     - No change to the circuit. The loop bench prints the low-frequency loop gain, which is
       21.8 to 25.6 dB (12 to 19) over the corners. Zt still lands inside its window.
     - Rows zt_max and gain_range: 115.7 to 122.1 dBOhm at code 0, and 25.6 to 28.3 dB of
       range.
   * - Start-up budget too short for a slow common-mode loop
     - A 15 to 20 kHz loop takes about 60 us after the supply ramp.
     - minor
     - The wide loop removes the cause.
     - Row startup: 30.2 us at slow.
   * - A slow common-mode loop lets an ambient step push the amplifier out of saturation
     - Slow corner, code 3, 0 to 2 uA. Each trim must shed 1 uA and only the loop can make it.
       With a 17 kHz crossover the common mode peaks about 0.2 V high, past the trims' margin,
       and a falling step takes the tail's headroom instead. A bench of operating points alone
       does not see it.
     - serious
     - The wide, low-gain loop above absorbs 1 uA per side, and 2 uA of ambient at code 3
       moves the output common mode by only 20 to 26 mV over the corners (operating points of a
       scratch deck outside the project, on the tree of commit b698940). The headroom bench now
       follows every amplifier transistor through a rising and a falling step.
     - Row saturation_step of our own configuration, at every corner. At slow, code 3, the
       trims keep 129 mV with 2 uA and nothing lower through either edge, and the tail keeps
       212 mV through the falling edge. The least margin through the step is within 0.03 mV
       of the settled one at every corner.
