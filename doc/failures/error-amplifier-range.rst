Trim sources took the whole error amplifier current
====================================================

A first try at a 12 uA tail kept the two-unit (2 uA) error amplifier tail and cut the loads only
to 500 kOhm.

Cause
-----

Each trim source is 2.5 times the error amplifier's current on the TRIM side, so it can carry at
most 5 uA with a 2 uA tail. At 6 uA per side and 500 kOhm the trims needed about 4.6 uA at tt,
so the error amplifier sat near one end of its range, and its TRIM-side input had 10.6 mV left
at slow. The common-mode loop gain fell from 15.4 dB to about 0 dB: the cmloop bench found no
unity crossing at slow, code 2, and with 375 kOhm loads and a 16 uA tail at 16 of 20 code and
corner runs (``signoff sim cmloop --schematic`` on the uncommitted candidates).

Fix
---

The error amplifier's tail is three units (3 uA), so a trim reaches 7.5 uA, and the loads are six
network units (333 kOhm). At tt each load then carries 1.86 uA and each trim 4.12 uA, near the
middle of the error amplifier's range. Its input devices are 2/2 um, whose larger Vgs keeps
32.7 mV for the TRIM-side device at slow (schematic) as the common mode rises with the pair's
Vgs.
