INP device out of saturation at the low-supply crossing
========================================================

At code 3 with 2 uA of ambient the INP device's Vds is its Vgs less the drop across the code-3
network. On the schematic of 798616d the headroom bench found the device 2.66 mV out of
saturation at fast_wcs (ff, 1.08 V, 70 C, wcs passives), with 114 mV of margin at rest. The
1.32 V run of the same crossing gave -1.3 mV, so low supply is the worse case.

Cause
-----

That crossing pairs the lowest Vgs (fast transistors, hot) with high passives. The 61.6 kOhm
network is about 59 kOhm there with its switches, and 2 uA drops 117 mV across it. The drop does
not depend on the common mode, so only a smaller network or a higher Vgs less Vdsat can mend it.
A narrower input device would raise REF, where the PMOS cascodes that feed it already have the
least margin at slow (28.6 mV). A headroom element that tracks the tail lowers the tail node and,
through body effect, Vgs, so it would make this case worse.

Fix
---

The GAIN1 branch is one 55.6 kOhm rhigh unit, so code 3 is 45.5 kOhm nominal and code 2 is
52.6 kOhm. Every branch is now a chain of the same 0.5/17.06 um unit (18 units for Rf, 6 for the
GAIN0 branch), so the ratios hold in the drawn array as well.

In the CI run of bada45e, on the extracted core, the INP devices keep 30.7 mV at fast_wcs with
2 uA, and 114 mV at rest. The least margin of any amplifier transistor at that corner is 27.8 mV,
in the tail mirror's diode, which the ambient does not move. Settling there is 1.59 us. Code 2
with 2 uA was not run at this corner, and the datasheet will give the largest ambient current for
each code.
